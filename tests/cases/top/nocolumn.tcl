# No column.
cell duo
spacing 2.0
