# XC is no instance of duo.
cell duo
spacing 2.0
column XA XB XC
