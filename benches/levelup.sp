levelup bench  delay of the three level-up shifters into 5 fF
* ===========================================================================
* levelup.sp  Delay of lsup_v1 to lsup_v3, 0 to 0.54 V input
* ===========================================================================

.param low_swing = 0.54
.param edge      = 1n
.param hold      = 200n

* ---------------------------------------------------------------------------
* Supplies and drive
* ---------------------------------------------------------------------------

* From the DC state with the input low, one rising and one falling input
* edge. The high and low holds outlast the longest run of the link pattern,
* so the virtual supply has drooped as far as it can there.
vdd   VDD  0  {vdd}
vss   VSS  0  0
vin   in   0  pwl(0 0 5n 0 {5n + edge} {low_swing} {5n + edge + hold} {low_swing}
+ {5n + 2*edge + hold} 0)

* ---------------------------------------------------------------------------
* Cells under test, 5 fF each
* ---------------------------------------------------------------------------

xv1   in  out1  VDD  VSS  lsup_v1
xv2   in  out2  VDD  VSS  lsup_v2
xv3   in  out3  VDD  VSS  lsup_v3
cl1   out1  0  5f
cl2   out2  0  5f
cl3   out3  0  5f

* ---------------------------------------------------------------------------
* Run and waveforms for benches/levelup.py
* ---------------------------------------------------------------------------

.tran 10p {10n + 2*edge + 2*hold} 0 100p

.control
set wr_singlescale
set wr_vecnames
run
wrdata levelup_waves.txt v(in) v(out1) v(out2) v(out3) v(VDD)
.endc

.end
