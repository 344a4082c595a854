# X1 is placed twice.
cell top
spacing 1.0
row X1 X2
row X3 X1
