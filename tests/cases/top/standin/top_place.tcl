# The stand-in under the reference.
cell bor18s
spacing 2.0
column XS XR
