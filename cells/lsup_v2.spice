* ===========================================================================
* lsup_v2.spice  Level-up shifter with M4 on the restoring input
* ===========================================================================

.subckt lsup_v2 in out VDD VSS

* ---------------------------------------------------------------------------
* Input inverter on the virtual supply vv
* ---------------------------------------------------------------------------

* The pull-down is a dynamic-threshold lvt device in an isolated p-well. Its
* body follows the input through the coupling capacitor on every edge, and
* through the resistor chain at DC, which holds the forward body current at
* 125 C to a few hundred nA.
xm2   x    in   vv    VDD  sky130_fd_pr__pfet_01v8_hvt  w=${m2_w}  l=0.15
xm3   x    in   VSS   bd   sky130_fd_pr__nfet_01v8_lvt  w=${m3_w}  l=${m3_l}
xcb   in   bd   sky130_fd_pr__cap_mim_m3_1  w=${cb_w} l=${cb_w}
xrb1  in   rb1  VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}
xrb2  rb1  rb2  VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}
xrb3  rb2  rb3  VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}
xrb4  rb3  bd   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}

* ---------------------------------------------------------------------------
* Virtual supply
* ---------------------------------------------------------------------------

* M4 holds x at VDD in the low state and charges vv through M2. The
* reservoir on vv lifts x past the restoring inverter's threshold by charge
* sharing on a falling input, before M4 is on again. It is returned to VDD,
* so vv follows the supply ramp and the cell powers up in its right state
* with either input level. M4 no longer feeds vv, so the diode M1 holds vv
* near VDD less an hvt threshold through a long high run at 125 C.
xm4   x    y    VDD   VDD  sky130_fd_pr__pfet_01v8      w=${m4_w}  l=${m4_l}
xm1   vv   vv   VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=${m1_w}  l=0.15
xcv   vv   VDD  sky130_fd_pr__cap_mim_m3_1  w=${cv_w} l=${cv_w}

* ---------------------------------------------------------------------------
* Restoring and output inverters
* ---------------------------------------------------------------------------

xm5   y    x    VDD   VDD  sky130_fd_pr__pfet_01v8      w=${m5_w}  l=0.15
xm6   y    x    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${m6_w}  l=0.15
xm7   out  y    VDD   VDD  sky130_fd_pr__pfet_01v8      w=${m7_w}  l=0.15
xm8   out  y    VSS   VSS  sky130_fd_pr__nfet_01v8      w=${m8_w}  l=0.15

.ends lsup_v2
