# The stand-in in one row, its ports run to its left edge.
cell standin
spacing 1.5
rails VDD VSS
ports left
row XRH XRL XN XP XQ
