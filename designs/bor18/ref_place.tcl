# The placement of bor18's reference (designs/bor18/bor18_ref.spice), read by danis::block
# (danis block-layout): rows of instances from the bottom up, left to right.
# Cells of about one height share a row; the longest row (ref_p1, ref_p2) sets the width, and no other
# row is longer. A flipped row faces the row above it, so that the two share the channel between them.
# Matched pairs stand side by side: ref_p1 and ref_p2, the amplifier's pair amp_in1 and amp_in2 in
# adjacent rows, its load amp_pl and amp_po, RDY's pair (XRIA, XRIB); the resistors of one ratio
# stand together.
# 1.5 um between cells keeps two n-wells 1.27 um apart (nwell.2a).
cell bor18_ref
spacing 1.5
rails VDD VSS
row -flip XP1 XP2
row XP3 XIN2 XPS XLK
row -flip XIN1 XPL XPO XRCC XCX XPD
row XPB XRPO XPU XNB XNT XNA XNX XIP XRNT XRIA XRIB XRP1 XRP2 XRN1 XRN2
row XQ XR1 XR2A XR2B XR3 XRDH XRDL
