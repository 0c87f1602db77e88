magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 123 100 165
<< labels >>
flabel metal1 123 150 165 190 0 FreeSans 336 0 0 0 A
port 1 nsew signal input
<< end >>
