# The placement names the subcircuit bad, which holds a resistor.
cell bad
spacing 1.0
row X1
