# The port NC of loose reaches no block.
cell loose
spacing 2.0
column XA
