# A cell list that tries to run a command: the reader must refuse it.
cell {device nfet_01v8 n 2 w 6}
exec touch should_not_exist
