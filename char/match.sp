* DANIS characterisation: random matching of @CELL@ mirrors, process tt with mismatch, 27 C
*
* Circuit: @SAMPLES@ simple mirrors of two equal stacks; the kit's tt_mm draws every instance apart,
*   so each mirror is one mismatch sample. Input stack diode-connected and fed from its own source
*   IIN_k; output stack's drain on VO (abs 1.8 V) through its ammeter VM_k.
* Stimulus: every IIN_k at the stack's current for abs(Vgs) = abs(Vds) = 0.9 V (strong), then at the
*   nanoamp bias (nano), without a new draw of the mismatch.
* Measures: r_strong_k and r_nano_k = Iout / Iin of mirror k.
* Template of danis::char; its fields between at signs are filled in for each deck.

.lib @LIB@ tt_mm
@SUBCKTS@
VO o 0 @VOUT@
@MIRRORS@

.control
set num_threads=1
option temp=27
op
@STRONG@
@ALTER@
op
@NANO@
echo "done = 1"
.endc
.end
