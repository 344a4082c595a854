# ref_startup_us, attempt 1: the amplifier's bias doubled

A second ref_pb doubled the amplifier's tail to 55 nA, to speed up the loop on its gate lines. One run
of the 1 us ramp on a copy of the schematic's netlist at tt, 27 C (build/scratch, 2026-12-25, not
committed): VREF within 1 % after about 55 us, against 63 us as built and the row's 20 us. The ringing
grew deeper (VREF down to 0.46 V): the load mirror's pole came nearer to the loop's crossover.
Not kept.
