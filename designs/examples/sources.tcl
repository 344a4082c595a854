# Example sources for `danis size`: the kinds of source bor18 needs, sized from the characterisation.
# One line a source: source NAME {key value ...}; keys as in danis::size.

# A 20 nA pfet source charging a capacitor from 0.7 to 1.8 V across its drain (the release timer's
# kind), four 1 um units deep.
source src_slow {device pfet_01v8 kind source current 20n vds {0.7 1.8} rout_min 0.5G
                 sigma_max_pct 4 lunit 1 pin {n 4}}

# A 100 nA nfet tail source with at least 0.3 V across it.
source src_tail {device nfet_01v8 kind source current 100n vds {0.3 1.5} rout_min 50meg}

# Its mirror at half the current, for a second branch: a ratio of whole devices of src_tail's unit
# stack, sized with src_tail (one device to two, or any count in that ratio).
source mir_half {device nfet_01v8 kind mirror of src_tail ratio 0.5 vds {0.3 1.5} rout_min 100meg
                 current_tol_pct 10}

# A 1 uA pfet load with a leakage bound.
source src_load {device pfet_01v8 kind source current 1u vds {0.4 1.4} rout_min 5meg leakage_max 1n}
