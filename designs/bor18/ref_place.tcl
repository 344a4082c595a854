# The placement of bor18's reference (designs/bor18/bor18_ref.spice), read by danis::block
# (danis block-layout): rows of instances from the bottom up, left to right.
# Cells of about one height share a row; the longest row (ref_p1, ref_p2) sets the width, and no other
# row is longer. A flipped row faces the row above it, so that the two share the channel between them.
# Matched pairs stand side by side: ref_p1 and ref_p2, the amplifier's pair amp_in1 and amp_in2 in
# adjacent rows, its load amp_pl and amp_po, RDY's pairs (XRIA, XRIB and XSIA, XSIB); the resistors of one ratio
# stand together.
# RDY's comparators (row 5, flipped: drains up) and its NOR (row 6, flipped: gates down) face one
# channel, so that VH and VS, which rdy_po and rdy_ps lift with 27.6 and 13.8 nA, stay short: across
# three channels and a trunk VH held 54 fF of wiring, and RDY fell 1.8 us after VDD (extracted, tt,
# -40 C, 2026-12-25).
# 1.5 um between cells keeps two n-wells 1.27 um apart (nwell.2a).
cell bor18_ref
spacing 1.5
rails VDD VSS
row -flip XP1 XP2
row XP3 XIN2 XPS XLK
row -flip XIN1 XPL XPO XCX XPD
row XPB XPU XNB XNT XNA XNX XIP XRCC XRCF
row -flip XRPO XRIA XRIB XRNT XSNT XSIA XSIB XSPO
row -flip XRP1 XRP2 XRP3 XRN1 XRN2 XRN3 XQ XR1 XR2A XR2L XR2B XR3 XRDF
