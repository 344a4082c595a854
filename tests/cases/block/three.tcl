# A column of three cells.
cell top
spacing 1.0
rails VSS
row {X1 X2 X3}
