# X1 and X2 stacked in one column, face to face: their Z pins (N1, OUT) face each other. The
# spacing leaves room beside the column for their straps and for N1's riser.
cell top
spacing 2.0
rails VSS
row {X1 X2} X3
