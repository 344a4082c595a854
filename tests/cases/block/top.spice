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
* Two slim cells in parallel: their pins of one net come nearer than the spacing.
.subckt pair P Q
X1 P Q slim
X2 P Q slim
.ends pair
