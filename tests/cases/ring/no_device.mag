magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -162 -162 1502 -80
rect -162 -80 -80 1420
rect 1420 -80 1502 1420
rect -162 1420 1502 1502
<< end >>
