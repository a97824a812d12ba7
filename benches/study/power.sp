power study  link against a three-stage tapered inverter on the same pad
* ===========================================================================
* power.sp  Supply power of the link and of a tapered driver
* ===========================================================================

* Each driver has its own supply source, and each pad its clamps to that
* supply. Both inputs come from one ideal 100 MHz square wave, so their
* input charge is drawn from the source and not counted.

.param period = 10n
.param settle = 1.8u

* ---------------------------------------------------------------------------
* Supplies and data
* ---------------------------------------------------------------------------

vlink    VDD   0  pwl(0 0 1u {vdd})
vref     VDDR  0  pwl(0 0 1u {vdd})
vss      VSS   0  0
vin      in    0  pulse(0 {vdd} {settle + period/2} 100p 100p {period/2 - 100p} {period})

* ---------------------------------------------------------------------------
* Link and reference driver
* ---------------------------------------------------------------------------

xdut   in  pad  core  VDD  VSS  link

xr1p   r1    in   VDDR  VDDR  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35
xr1n   r1    in   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.35
xr2p   r2    r1   VDDR  VDDR  sky130_fd_pr__pfet_01v8_lvt  w=6   l=0.35
xr2n   r2    r1   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=3   l=0.35
xr3p   rpad  r2   VDDR  VDDR  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35
xr3n   rpad  r2   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.35
xrpad  rpad  rcore  VDDR  VSS  sigpad

* ---------------------------------------------------------------------------
* Average power over the ten periods from 1.85 us to 1.95 us. The input is
* held low from time zero and first rises at 1.805 us, so the window does
* not wait for the link to settle under toggling. The deck holds no
* level-up shifter.
* ---------------------------------------------------------------------------

.tran 20p 1.95u 1.8u 20p

.control
run
meas tran i_link avg i(vlink) from=1.85u to=1.95u
meas tran i_ref  avg i(vref)  from=1.85u to=1.95u
meas tran v_high max v(pad)   from=1.85u to=1.95u
meas tran supply find v(VDD)  at=1.9u
let p_link = -i_link * supply * 1e6
let p_ref  = -i_ref * supply * 1e6
let saving = (1 - p_link / p_ref) * 100
echo "p_link_uw = $&p_link"
echo "p_ref_uw = $&p_ref"
echo "saving_pct = $&saving"
echo "pad_peak_v = $&v_high"
.endc

.end
