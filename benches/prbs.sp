* ===========================================================================
* prbs.sp  PRBS7 data source from XSPICE digital primitives
* ===========================================================================

.subckt prbs7 data params: start=2u unit=5n high=1.2 window_start=0 window_end=0

.param clk_delay = 50p
.param edge      = 100p

* ---------------------------------------------------------------------------
* Bit clock and seed hold
* ---------------------------------------------------------------------------

* The clock leads the bit grid by the flop delay and half an edge, so the
* data crosses mid-swing on the grid
vcontrol  control  0  0
aclock    control  clock  oscillator
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[{1/unit} {1/unit}]
+ duty_cycle=0.5 init_phase={360*(0.5 + (clk_delay + edge/2)/unit)}
+ rise_delay=1e-12 fall_delay=1e-12)

* The oscillator runs from time zero, so the register is held at its seed
* until half a unit interval after start
vhold     held  0  pwl(0 1 {start + unit/2} 1 {start + unit/2 + 10p} 0)
ahold     [held]  [hold]  threshold
.model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12
+ fall_delay=1e-12)

* ---------------------------------------------------------------------------
* Shift register, x^7 + x^6 + 1
* ---------------------------------------------------------------------------

* Seed 0010101 from q7 down to q1
aq1  d1  clock  hold  null  q1  nq1  flop
aq2  q1  clock  null  hold  q2  nq2  flop
aq3  q2  clock  hold  null  q3  nq3  flop
aq4  q3  clock  null  hold  q4  nq4  flop
aq5  q4  clock  hold  null  q5  nq5  flop
aq6  q5  clock  null  hold  q6  nq6  flop
aq7  q6  clock  null  hold  q7  nq7  flop
.model flop d_dff(clk_delay={clk_delay} set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)

afeedback  [q6 q7]  d1  exclusive
.model exclusive d_xor(rise_delay=1e-12 fall_delay=1e-12)

* ---------------------------------------------------------------------------
* High window before the data
* ---------------------------------------------------------------------------

* The data cross mid-swing upwards at window_start and downwards at
* window_end, so each step leads by half an edge. The window is empty unless
* window_end lies after window_start. A window_start of zero opens it from
* time zero, so the operating point sees the data high.
.param open_level = {window_start > 0 ? 0 : 1}
.param open_at    = {max(window_start - edge/2 - 5p, 1p)}
vopen    opening  0  pwl(0 {open_level} {open_at} {open_level} {open_at + 10p} 1)
vclose   closing  0  pwl({window_end - edge/2 - 5p} 0 {window_end - edge/2 + 5p} 1)
aedges   [opening closing]  [opened closed]  threshold
awindow  [opened ~closed]  window  both
.model both d_and(rise_delay=1e-12 fall_delay=1e-12)

* ---------------------------------------------------------------------------
* Analog data
* ---------------------------------------------------------------------------

aline  [q7 window]  line  either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)

adata  [line]  [data]  bridge
.model bridge dac_bridge(out_low=0 out_high={high} out_undef={high/2}
+ t_rise={edge} t_fall={edge})

.ends prbs7
