# XB is not placed.
cell duo
spacing 2.0
column XA
