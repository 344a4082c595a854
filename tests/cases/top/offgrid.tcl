# A spacing off the 5 nm grid.
cell duo
spacing 2.002
column XA XB
