# a min that belongs to the next row
[[spec]]
name = "separation_TILAT"
figure = "spacing.TILAT_min_sep_um"

[[spec]]
name = "other"
min = 9
