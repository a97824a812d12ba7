link bench  swing and droop at the bond node under PRBS7 data
* ===========================================================================
* link.sp  Swing and droop of the link under PRBS7
* ===========================================================================

.include prbs.sp

* ---------------------------------------------------------------------------
* Supply and data
* ---------------------------------------------------------------------------

vdd      VDD  0  {vdd}
vss      VSS  0  0

* The input is high at the operating point, which holds the bond node low as
* after an input held high without limit, then 32 bits at 5 ns follow from a
* low first bit at 20 ns
xsource  data  prbs7  start=20n unit=5n high={vdd} window_start=0 window_end=20n

* The gain is set to zero for the second operating point, with the input low
ein      in    0  data  0  1

* ---------------------------------------------------------------------------
* Link under test
* ---------------------------------------------------------------------------

xdut  in  pad  core  VDD  VSS  link

* ---------------------------------------------------------------------------
* Run, held level and waveforms for benches/swing.py
* ---------------------------------------------------------------------------

* A 100 ps step limit moved the levels by under 1 mV against 20 ps at tt with
* the stand-in diode cards. Gear integration moved them by under 0.3 mV
* against the trapezoidal rule at tt, ss_hot and ff_cold, and runs about
* three times faster on the sign-off's diode cards.
.option method=gear
.tran 100p 185n 0 100p

* The held level is taken from the same parse of the deck as the pattern, so
* a mismatch sample keeps its draw. The plot name shows that the second
* operating point converged.
.control
set wr_singlescale
set wr_vecnames
run
wrdata link_waves.txt v(pad) v(in) v(VDD)
alter ein gain=0
op
let held_v = v(pad)
echo "plot $curplot" > link_held.txt
print held_v >> link_held.txt
.endc

.end
