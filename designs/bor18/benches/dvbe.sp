* dVBE of the PNP array bor18_pnp at equal emitter currents
*
* Circuit: the array with its bases B and its substrate VSS at 0 V (diode-connected substrate PNPs).
*   Q1's emitter E1 and the joined emitters E8 of Q8's eight devices are each fed by a current source.
* Stimulus: ie = 100 nA, the reference's design current (designs/bor18/pnp.tcl), then 10 x ie = 1 uA.
* Measures, at each current:
*   dvbe_mv       VEB(Q1) - VEB(Q8) = V(E1) - V(E8)
*   dvbe_err_pct  100 x (dVBE - (kT/q) ln 8) / ((kT/q) ln 8), the hand calculation at the run's own
*                 temperature, which the bench reads from the circuit (ngspice's temper)
*   veb1_mv       VEB(Q1), for the reference's headroom
* The figures of the design current are printed first; those of 10 x ie carry the suffix 10.
XPNP e1 e8 0 0 bor18_pnp
I1 0 e1 {ie}
I8 0 e8 {ie}
* The run's temperature in C, as a voltage.
BT tc 0 V = temper
.param ie = 100n

.control
set num_threads = 1
let kq = 1.380649e-23 / 1.602176634e-19
op
let tk = v(tc) + 273.15
let ideal = kq * tk * ln(8)
let dvbe = v(e1) - v(e8)
let err = 100 * (dvbe - ideal) / ideal
let dvbe_mv = 1000 * dvbe
let veb1_mv = 1000 * v(e1)
let temp_c = v(tc)
echo "temp_c = $&temp_c"
echo "dvbe_mv = $&dvbe_mv"
echo "veb1_mv = $&veb1_mv"
echo "dvbe_err_pct = $&err"
alterparam ie = 1u
reset
op
* A new operating point is a new plot: the hand calculation is made again in it.
let kq = 1.380649e-23 / 1.602176634e-19
let ideal = kq * (v(tc) + 273.15) * ln(8)
let dvbe = v(e1) - v(e8)
let err = 100 * (dvbe - ideal) / ideal
let dvbe10_mv = 1000 * dvbe
let veb10_mv = 1000 * v(e1)
echo "dvbe10_mv = $&dvbe10_mv"
echo "veb10_mv = $&veb10_mv"
echo "dvbe_err_pct = $&err"
.endc
.end
