# The good placement with every port's lowest track run to the left edge.
cell top
spacing 1.0
rails VSS
ports left
row X1 X2
row X3
