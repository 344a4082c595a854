# The bottom row flipped: A of X1 and X2 faces the channel above, which X3's A shares.
cell top
spacing 1.0
rails VSS
row -flip X1 X2
row X3
