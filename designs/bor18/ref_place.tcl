# The placement of bor18's reference (designs/bor18/bor18_ref.spice), read by danis::block
# (danis block-layout): rows of slots from the bottom up, left to right; a slot in braces is a
# column of two cells, the second mirrored to face the first.
# The tracks run on metal 4 over the rows, so the rows stand only the wells' spacing apart and the
# block's width is its longest row, ref_p1 and ref_p2 (152 um). ref_p3, which mirrors them into R3,
# stands right above them with ref_pb; the amplifier's pair, its load and RDY's small stacks fill the
# next two rows, the 10 um stacks the fifth, the PNP array and the resistors the top.
# Matched pairs stand side by side: ref_p1 and ref_p2; the amplifier's pair amp_in1 and amp_in2; its
# load amp_pl and amp_po; RDY's pairs, each a column (XRIA over XRIB, XRIC over XRID, XSIA over XSIB).
# The resistors of one ratio stand together.
# RDY's first two comparators (row 4, flipped) face their loads rdy_po and rdy_ps and the NOR (row 5),
# so that VH and VS stay short; the NOR's columns pair an nfet and a pfet of one gate. VH's cells stand
# over one another: a longer VH slowed RDY's fall by 0.1 to 0.2 us (extracted refdip, 2026-12-27).
# Row 5 keeps its nfets left of its pfets, so that the tracks of VSS and VDD share a line there.
# 1.5 um between cells keeps two n-wells 1.27 um apart (nwell.2a).
# Every port's lowest track runs to the left edge, where the top level joins it.
cell bor18_ref
spacing 1.5
rails VDD VSS
ports left
row -flip XP1 XP2
row XP3 XPB
row XIN1 XIN2
row -flip XPL XPO {XRIA XRIB} {XRIC XRID} {XSIA XSIB} {XRNT XSNT} {XNB XNT}
row XRCF XCX {XLK XPD} XNA {XIP XNX} XPS XPU XRPO {XRP1 XRN1} {XRP2 XRN2} {XRP3 XRN3} XSPO XRCC
row XQ XR1 XR2A XR2L XR2B XR3 XRDF
