magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 100 23
rect 0 200 100 223
<< labels >>
rlabel metal1 0 0 100 23 0 A
port 1 nsew signal bidirectional
rlabel metal1 0 200 100 223 0 Z
port 2 nsew signal bidirectional
<< end >>
