magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 123 100 165 160
rect 123 160 128 192
rect 160 160 165 192
rect 123 192 165 260
<< polycont >>
rect 128 160 160 192
<< labels >>
flabel metal1 123 110 165 150 0 FreeSans 336 0 0 0 A
port 1 nsew signal input
<< end >>
