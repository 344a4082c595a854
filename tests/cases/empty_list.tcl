# A cell list with no cell.
