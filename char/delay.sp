* DANIS characterisation: pulse delay of @DEVICE@ stacks, unit length @LUNIT@ um, process tt, 27 C
*
* Circuit: each stack's drain on its own 10 fF capacitor, precharged to abs 1.8 V through a switch
*   that opens at 50 ps; all gates on G; source and bulk at 0 V (negative voltages for pfet).
* Stimulus: G steps from 0 to abs 1.8 V in 10 ps at 100 ps.
* Measures: delay_W_N = from G through 50 % (abs 0.9 V) to the stack's drain through 50 %.
* Template of danis::char; its fields between at signs are filled in for each deck.

.lib @LIB@ tt
@SUBCKTS@
.model sw_precharge sw vt=0.5 vh=0.1 ron=10 roff=1e14
VPRE pre 0 pulse(1 0 50p 1p 1p 1 2)
VRAIL rail 0 @RAIL@
VG g 0 pulse(0 @RAIL@ 100p 10p 10p 1 2)
@STACKS@

.control
set num_threads=1
option temp=27
tran @TSTEP@ @TSTOP@ 0 @TMAX@
@MEASURES@
echo "done = 1"
.endc
.end
