# Sign-off entries whose legal differs from the cell file in one clock term
[[cell]]
name = "TILAT"
legal = "(CLK1 ^ CLKN1) & !(CLK1 ^ CLK2) & !(CLK2 ^ CLK3) & !(CLKN1 ^ CLKN2) & !(CLKN2 ^ CLKN3) & !(D1 ^ D2)"

[[cell]]
name = "GG2"
legal = "!(A ^ B)"
