# bor18's blocks in one column, the reference at the top. The small blocks go under it at about its
# width, so that the outline stays within 40,000 um2.
cell bor18
spacing 1.5
column XO XC XL XR
