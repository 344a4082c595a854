# The placement of bor18's reference (designs/bor18/bor18_ref.spice), read by danis::block
# (danis block-layout): rows of instances from the bottom up, left to right.
# Cells of about one height share a row; the longest row (ref_p1, ref_p2) sets the width, and no other
# row is longer. A flipped row faces the row above it, so that the two share the channel between them.
# Matched pairs stand side by side: ref_p1 and ref_p2, the amplifier's pair amp_in1 and amp_in2 in
# adjacent rows, its load amp_pl and amp_po; the resistors of one ratio stand together.
# 1.5 um between cells keeps two n-wells 1.27 um apart (nwell.2a).
cell bor18_ref
spacing 1.5
rails VDD VSS
row -flip XP1 XP2
row XP3 XIN2 XPS
row -flip XIN1 XPL XPO
row XPB XPU XCX XNB XNT XNA XNX XLK XPD XIP
row XQ XR1 XR2A XR2B XR3
