# no separation row for TILAT
[[spec]]
name = "separation_DUO"
min = 2.0
