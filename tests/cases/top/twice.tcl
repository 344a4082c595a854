# XA is placed twice.
cell duo
spacing 2.0
column XA XB XA
