# The block none has no netlist.
cell lost
spacing 2.0
column XA
