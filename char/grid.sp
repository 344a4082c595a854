* DANIS characterisation: I-V grid of @DEVICE@ stacks, unit length @LUNIT@ um, process @PROCESS@
*
* Circuit: every stack of the deck (each finger width and depth) has its gate on G and its drain on D
*   through its own 0 V source (its ammeter VM_...); source and bulk at 0 V. A pfet stack is driven
*   with negative voltages, so that abs(Vgs) and abs(Vds) cover 0 to 1.8 V for both kinds.
*   The drawn diffusions of an output node sit on J (driven by VJ), each through its own ammeter
*   VMJ_...: a dummy of each finger width (gate and bulk at 0 V, both ends on J) and two junction
*   probes of one Wmin device with only a drain diffusion (PA: area, PP: perimeter).
* Stimulus: nested DC sweeps, VD inner and VG outer, at each temperature of the deck; at each
*   temperature also VJ alone, over abs(V) 0 to 1.8 V.
* Output: one data file a sweep (wrdata): VD, v(g) and each ammeter's current, or VJ and the
*   currents of J's ammeters; done = 1 at the end.
* Template of danis::char; its fields between at signs are filled in for each deck.

.lib @LIB@ @PROCESS@
@SUBCKTS@
VG g 0 0
VD d 0 0
@STACKS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* ngspice's default gmin (1e-12 S) would add 1.8 pA at 1.8 V, more than a minimum device leaks at 27 C.
option gmin=1e-18
@SWEEPS@
echo "done = 1"
.endc
.end
