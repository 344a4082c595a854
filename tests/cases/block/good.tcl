# Two rows: X1 and X2 at the bottom, X3 above them.
cell top
spacing 1.0
rails VSS
row X1 X2
row X3
