# separation row with its keys packed
[[spec]]
name="separation_TILAT"
figure = "spacing.TILAT_min_sep_um"
min=2.5

[[spec]]
name = "other"
min = 9
