* DANIS characterisation: simple mirrors of @DEVICE@ stacks, unit length @LUNIT@ um, process tt, 27 C
*
* Circuit: for each stack, a mirror of two equal stacks. The input stack is diode-connected and fed
*   from its own current source IIN_..., set to that stack's current at abs(Vgs) = abs(Vds) = 0.9 V
*   from the bias deck. The output stack's gate is the input's; its drain is on VO through its ammeter
*   VM_...; sources and bulks at 0 V (negative voltages for pfet, as in the grid deck).
* Stimulus: VO swept over abs(Vds) 0.9 to 1.8 V in 50 mV steps.
* Output: wrdata of VO and each ammeter's current; done = 1 at the end.
* Template of danis::char; its fields between at signs are filled in for each deck.

.lib @LIB@ tt
@SUBCKTS@
VO o 0 0
@MIRRORS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option temp=27
dc VO @VO@
wrdata @OUT@ @VECTORS@
echo "done = 1"
.endc
.end
