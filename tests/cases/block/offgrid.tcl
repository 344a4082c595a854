# A spacing off the 5 nm grid.
cell top
spacing 1.002
row X1 X2
row X3
