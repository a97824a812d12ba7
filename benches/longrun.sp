longrun bench  power-up, held level and 100 MHz toggling of the link
* ===========================================================================
* longrun.sp  Power-up, held level and sustained toggling of the link
* ===========================================================================

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* The first rising input edge is centred on start, and the run ends with the
* low half of the last period
.param ramp    = 100n
.param settle  = 4u
.param start   = {ramp + settle}
.param unit    = 5n
.param edge    = 100p
.param periods = 50
.param stop    = {start + 2 * unit * periods}

* ---------------------------------------------------------------------------
* Supply ramp and input
* ---------------------------------------------------------------------------

* The transient starts from the value of each waveform at 0 s, and the
* operating point after it from the dc values, which hold VDD at the corner's
* value and the input low
vdd  VDD  0  dc {vdd}  pwl(0 0 {ramp} {vdd})
vss  VSS  0  0
vin  in   0  dc 0  pulse(0 {vdd} {start - edge / 2} {edge} {edge} {unit - edge} {2 * unit})

* ---------------------------------------------------------------------------
* Link under test
* ---------------------------------------------------------------------------

xdut  in  pad  core  VDD  VSS  link

* ---------------------------------------------------------------------------
* Run, operating point and waveforms for benches/longrun.py
* ---------------------------------------------------------------------------

* A 200 ps step limit moved the settled levels by under 0.8 mV against 100 ps
* at tt, ss_cold, ss_hot, sf_cold and ff_hot with the stand-in diode cards,
* in half the run time. Without a limit they moved by up to 7.2 mV, while the
* held level moved by under 0.3 mV.
.option method=gear
.tran 100p {stop} 0 200p

* The operating point is taken from the same parse as the transient, so a
* mismatch sample keeps its draw. The plot name shows that it converged.
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
run
wrdata longrun_waves.txt v(pad) v(in) v(VDD)
op
let op_v = v(pad)
echo "plot $curplot" > longrun_op.txt
print op_v >> longrun_op.txt
.endc

.end
