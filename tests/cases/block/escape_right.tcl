# The good placement with every port's lowest track run to the right edge.
cell top
spacing 1.0
rails VSS
ports right
row X1 X2
row X3
