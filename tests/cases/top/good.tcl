# Two blocks, XA at the bottom.
cell duo
spacing 2.0
column XA XB
