# A spec with a key that danis::size does not know.
source bad {device nfet_01v8 current 1u vds {0.3 1.5} gain 40}
