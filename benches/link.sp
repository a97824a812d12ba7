link bench  swing and droop at the bond node under PRBS7 data
* ===========================================================================
* link.sp  Swing and droop of the link under PRBS7
* ===========================================================================

.include prbs.sp

* ---------------------------------------------------------------------------
* Supply ramp and data
* ---------------------------------------------------------------------------

* The supply ramps in 100 ns, so that the held level has settled by the end of
* the low hold at 1.1 us
vdd      VDD  0  pwl(0 0 0.1u {vdd})
vss      VSS  0  0

* Input low through the power-up, high from 1.1 us to 2 us, which holds the
* bond node low, then 32 bits at 5 ns from a low first bit
xsource  in  prbs7  start=2u unit=5n high={vdd} window_start=1.1u window_end=2u

* ---------------------------------------------------------------------------
* Link under test
* ---------------------------------------------------------------------------

xdut  in  pad  core  VDD  VSS  link

* ---------------------------------------------------------------------------
* Run and waveforms for benches/swing.py
* ---------------------------------------------------------------------------

* Writing starts 100 ns before the power-up sample at the end of the low hold.
* A 100 ps step limit moved the levels by under 1 mV against 20 ps at tt with
* the stand-in diode cards, in a quarter of the run time. Gear integration
* moved them by under 0.3 mV against the trapezoidal rule at tt, ss_hot and
* ff_cold, and runs about three times faster on the sign-off's diode cards.
.option method=gear
.tran 100p 2.16u 1u 100p

.control
set wr_singlescale
set wr_vecnames
run
wrdata link_waves.txt v(pad) v(in) v(VDD)
.endc

.end
