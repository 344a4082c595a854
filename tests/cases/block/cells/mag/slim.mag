magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 80 46
rect 0 400 80 446
<< labels >>
rlabel metal1 0 0 80 46 0 A
port 1 nsew signal bidirectional
rlabel metal1 0 400 80 446 0 Z
port 2 nsew signal bidirectional
<< end >>
