# Two slim cells that abut: their straps of one net stand 0.06 um apart.
cell pair
spacing 0
row X1 X2
