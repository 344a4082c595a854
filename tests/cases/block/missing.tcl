# X3 is not placed.
cell top
spacing 1.0
row X1 X2
