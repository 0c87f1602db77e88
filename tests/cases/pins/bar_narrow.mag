magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 124 100 165 300
<< labels >>
flabel metal1 124 150 165 190 0 FreeSans 336 0 0 0 A
port 1 nsew signal input
<< end >>
