static bench  static VDD current of the link with the bond node high and low
* ===========================================================================
* static.sp  Static VDD current of the link in both input states
* ===========================================================================

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

* Each link has its own supply source, ramped with its input held, so both
* states are reached from power-up and not from a DC solution. The input
* held high follows a ramp of its own, so its gate current is not counted.
vss      VSS       0  0
vdhigh   vddhigh   0  pwl(0 0 1u {vdd})
vdlow    vddlow    0  pwl(0 0 1u {vdd})
vinlow   inlow     0  0
vinhigh  inhigh    0  pwl(0 0 1u {vdd})

* ---------------------------------------------------------------------------
* Links under test
* ---------------------------------------------------------------------------

* The link inverts, so the input held at 0 V keeps the bond node high
xhigh  inlow   padhigh  corehigh  vddhigh  VSS  link
xlow   inhigh  padlow   corelow   vddlow   VSS  link

* ---------------------------------------------------------------------------
* Run and waveforms for benches/static.py
* ---------------------------------------------------------------------------

* The 200 ns step limit keeps about 50 points in each 10 us averaging window
.option method=gear
.tran 10n 100u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata static_waves.txt i(vdhigh) i(vdlow) v(padhigh) v(padlow) v(vddhigh)
.endc

.end
