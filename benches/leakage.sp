leakage bench  settled supply current of the level-up shifters
* ===========================================================================
* leakage.sp  Static VDD current of lsup_v1 to lsup_v3, both input states
* ===========================================================================

.param low_swing = 0.54

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

* Each cell has its own supply source, ramped with the input held, so every
* state is reached from power-up and not from a DC solution
vss   VSS   0  0
vlow  inlo  0  0
vhigh inhi  0  {low_swing}
vd1l  vdd1l 0  pwl(0 0 1u {vdd})
vd1h  vdd1h 0  pwl(0 0 1u {vdd})
vd2l  vdd2l 0  pwl(0 0 1u {vdd})
vd2h  vdd2h 0  pwl(0 0 1u {vdd})
vd3l  vdd3l 0  pwl(0 0 1u {vdd})
vd3h  vdd3h 0  pwl(0 0 1u {vdd})

* ---------------------------------------------------------------------------
* Cells under test
* ---------------------------------------------------------------------------

xv1l  inlo  out1l  vdd1l  VSS  lsup_v1
xv1h  inhi  out1h  vdd1h  VSS  lsup_v1
xv2l  inlo  out2l  vdd2l  VSS  lsup_v2
xv2h  inhi  out2h  vdd2h  VSS  lsup_v2
xv3l  inlo  out3l  vdd3l  VSS  lsup_v3
xv3h  inhi  out3h  vdd3h  VSS  lsup_v3

* ---------------------------------------------------------------------------
* Run and waveforms for benches/leakage.py
* ---------------------------------------------------------------------------

.tran 10n 200u 0 500n

.control
set wr_singlescale
set wr_vecnames
run
wrdata leakage_waves.txt i(vd1l) i(vd1h) i(vd2l) i(vd2h) i(vd3l) i(vd3h) v(out1l) v(out1h) v(out2l) v(out2h) v(out3l) v(out3h) v(vdd1l)
.endc

.end
