magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 2000 1000
<< metal4 >>
rect 0 40 800 160
rect 0 260 800 340
rect 0 440 800 500
rect 0 840 800 960
<< labels >>
rlabel metal4 0 40 800 160 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 0 260 800 340 0 A
port 3 nsew signal bidirectional
rlabel metal4 0 440 800 500 0 Z
port 4 nsew signal bidirectional
rlabel metal4 0 840 800 960 0 VDD
port 1 nsew power bidirectional
<< end >>
