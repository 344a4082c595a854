# X9 is no instance of top.
cell top
spacing 1.0
row X1 X2
row X3 X9
