* DANIS characterisation: currents of @DEVICE@ stacks at the study's bias, unit length @LUNIT@ um, tt, 27 C
*
* Circuit: every stack of the deck with its gate on G and its drain on D through its own ammeter VM_...;
*   source and bulk at 0 V (negative voltages for pfet, as in the grid deck).
* Stimulus: abs(Vgs) = abs(Vds) = 0.9 V.
* Measures: i_W_N = abs(Id) of each stack; the mirror and matching decks take them as input currents.
* Template of danis::char; its fields between at signs are filled in for each deck.

.lib @LIB@ tt
@SUBCKTS@
VG g 0 @VBIAS@
VD d 0 @VBIAS@
@STACKS@

.control
set num_threads=1
option gmin=1e-18
option temp=27
op
@MEASURES@
echo "done = 1"
.endc
.end
