* top: a test block of three tiny cells (tests/block.test). N1 reaches all three channels.
.subckt top IN OUT VSS
X1 IN N1 tiny
X2 N1 OUT tiny
X3 VSS N1 tiny
.ends top
* A second subcircuit with a device that is no cell.
.subckt bad IN VSS
X1 IN VSS tiny
R1 IN VSS 1k
.ends bad
