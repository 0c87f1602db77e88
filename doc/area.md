# Cell area

The cells are drawn on a 13-track template 5.46 um high, against the 3.78 um of the kit's
standard cells, so every cell is at least 1.44 times the height of its nearest kit cell.
TILAT adds to that three copies of a latch core, two gaps of at least the 2.0 um
separation and a tie stripe beside each slice.

| cell | size | area | nearest kit cell | its size | its area | ratio |
|---|---|---|---|---|---|---|
| TILAT | 17.76 x 5.46 um | 96.97 um2 | `sg13g2_dlhq_1` | 8.16 x 3.78 um | 30.8448 um2 | 3.1438 |
| GG2 | 2.88 x 5.46 um | 15.725 um2 | `sg13g2_inv_1` | 1.44 x 3.78 um | 5.4432 um2 | 2.8889 |
| INV_X1 | 1.44 x 5.46 um | 7.8624 um2 | `sg13g2_inv_1` | 1.44 x 3.78 um | 5.4432 um2 | 1.44 |
| INV_X4 | 3.84 x 5.46 um | 20.966 um2 | `sg13g2_inv_4` | 2.88 x 3.78 um | 10.8864 um2 | 1.93 |
| BUF_X2 | 3.84 x 5.46 um | 20.966 um2 | `sg13g2_buf_2` | 2.40 x 3.78 um | 9.072 um2 | 2.31 |

The areas of the built cells and the goals `tilat_area_vs_dlhq_1` (3.1438) and
`gg2_area_vs_inv_1` (2.8889) are the sign-off's figures from `.ci/run` on a clean clone of
commit 7e7ad71. The goals record a ratio and set no bound. The kit cells' sizes are read
from the kit's LEF (`sg13g2_stdcell.lef`), and the ratios of INV_X1, INV_X4 and BUF_X2 are
worked from the two areas. TILAT built at a separation of 5.0 um is 23.52 x 5.46 um
(128.42 um2, 4.16 times `sg13g2_dlhq_1`), as `hardening/separation.md` gives.

Note that `sg13g2_dlhq_1` has no hardening and one D, one clock and one Q. TILAT carries
three of each, each copy with its own clock pair, and it has no output driver.
