# The placement of bor18's reference (designs/bor18/bor18_ref.spice), read by danis::block
# (danis block-layout): rows of instances from the bottom up, left to right.
# The tracks run on metal 4 over the rows, so the rows stand only the wells' spacing apart and the
# block's width is its longest row, ref_p1 and ref_p2 (172 um). Every other row is filled up to that
# width with cells of about its height. A flipped row hangs from its top and faces the row above.
# Matched pairs stand side by side: ref_p1 and ref_p2; the amplifier's pair amp_in1 and amp_in2; its
# load amp_pl and amp_po, one above the other; RDY's pairs (XRIA, XRIB and XSIA, XSIB). The resistors
# of one ratio stand together.
# RDY's comparators, their loads rdy_po and rdy_ps and the NOR share one row, so that VH and VS stay
# short (the drains face the band below the row, the NOR's gates the band above it).
# The row of the smallest cells (3.75 um) takes what the other rows have no room for.
# 1.5 um between cells keeps two n-wells 1.27 um apart (nwell.2a).
cell bor18_ref
spacing 1.5
rails VDD VSS
row -flip XP1 XP2
row XIN1 XIN2 XPL
row -flip XP3 XRCF XRCC XPO
row XRPO XRIA XRIB XSNT XSIA XSIB XSPO XRP1 XRN1 XRP2 XRN2 XRP3 XRN3 XPS XPU XCX
row -flip XRNT XNB XNT XNA XPD XNX XLK XIP
row XPB XQ XR1 XR2A XR2L XR2B XR3 XRDF
