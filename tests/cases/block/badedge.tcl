# An edge that a block does not have.
cell top
spacing 1.0
rails VSS
ports up
row X1 X2
row X3
