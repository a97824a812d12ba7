padload  Charge over swing at the bond node of sigpad
* ===========================================================================
* padload.sp  Pad load as charge over a 0 to 0.6 V swing
* ===========================================================================

* The kit's diode models carry a near-zero series resistance, which turns the
* current of a source on the bond node into rounding noise of several uA.
* The charge is therefore taken from the rails, where every device returns it.
* The ramp is short because junction leakage at 125 C, integrated over a
* microsecond, moves the figure by several percent.

.param swing = 0.6

* ---------------------------------------------------------------------------
* Supplies and drive
* ---------------------------------------------------------------------------

vdd    VDD  0  {vdd}
vss    VSS  0  0
vpad   pad  0  pwl(0 0 2n {swing} 4n {swing})

xpad   pad  core  VDD  VSS  sigpad

.tran 10p 4n

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
run

meas tran v_start  find v(pad) at=0
meas tran v_end    find v(pad) at=4n
meas tran q_vdd    integ i(vdd) from=0 to=4n
meas tran q_vss    integ i(vss) from=0 to=4n

let step     = v_end - v_start
let load     = (q_vdd + q_vss) / step * 1e15
let load_vdd = q_vdd / step * 1e15
let load_vss = q_vss / step * 1e15

echo "load_ff = $&load"
echo "load_vdd_ff = $&load_vdd"
echo "load_vss_ff = $&load_vss"
.endc

.end
