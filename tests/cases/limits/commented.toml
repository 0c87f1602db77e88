# separation row indented, with comments
[[spec]]
  name = "separation_TILAT"   # the copies
  min = 2.5   # um
