# The placement of bor18's comparator (designs/bor18/bor18_cmp.spice), read by danis::block
# (danis block-layout). One row, its slots columns of two cells, the second mirrored to face the
# first: the pair stacked (XIA over XIB), each load stack over a small stack, then the deglitch and
# the NAND with its inverter, each pfet over its nfet. Three rows (the pair, the load, the logic)
# took 69.0 x 40.6 um; this row takes 102.4 x 22.1 um. Every port's lowest track runs to the left
# edge, where the top level joins it.
cell bor18_cmp
spacing 1.5
rails VDD VSS
ports left
row {XIA XIB} {XPL XNT} {XPO XND} {XPS XNS} XCG {XLP1 XLN1} {XLP2 XLN2} {XLP3 XLN3}
