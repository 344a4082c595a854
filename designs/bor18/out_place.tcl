# The placement of bor18's output stage and release timer (designs/bor18/bor18_out.spice), read by
# danis::block (danis block-layout): one row, each pfet over the nfet of its gate. Every port's lowest
# track runs to the left edge, where the top level joins it.
cell bor18_out
spacing 1.5
rails VDD VSS
ports left
row {XP1 XN1} {XP2 XN2} {XP3 XN3} {XP4 XN4} {XTP XTI} XTW {XTD XTN} XTS XTC
