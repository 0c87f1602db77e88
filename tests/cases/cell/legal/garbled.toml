# A legal in single quotes, which this reader does not take
[[cell]]
name = "TILAT"
legal = '!(D1 ^ D2)'
