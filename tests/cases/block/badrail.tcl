# VDD is no net of top.
cell top
spacing 1.0
rails VDD
row X1 X2
row X3
