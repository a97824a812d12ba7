* ===========================================================================
* lsup_v1.spice  Virtual-VDD level-up shifter of Puri et al.
* ===========================================================================

.subckt lsup_v1 in out VDD VSS

* ---------------------------------------------------------------------------
* Input inverter on the virtual supply vv
* ---------------------------------------------------------------------------

* The pull-down is a dynamic-threshold lvt device in an isolated p-well. Its
* body follows the input through the coupling capacitor on every edge, and
* through the resistor chain at DC, which holds the forward body current at
* 125 C to a few hundred nA. xm2 is made weak by its length, because with the
* 0.54 V high level on its gate it still conducts and fights xm3.
xm2   x    in   vv    VDD  sky130_fd_pr__pfet_01v8_lvt  w=${m2_w}  l=${m2_l}
xm3   x    in   VSS   bd   sky130_fd_pr__nfet_01v8_lvt  w=${m3_w}  l=${m3_l}
xcb   in   bd   sky130_fd_pr__cap_mim_m3_1  w=${cb_w} l=${cb_w}
xrb1  in   rb1  VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}
xrb2  rb1  rb2  VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}
xrb3  rb2  rb3  VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}
xrb4  rb3  bd   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=${rb_l}

* ---------------------------------------------------------------------------
* Virtual supply
* ---------------------------------------------------------------------------

* The reservoir on vv charges x on a falling input before M4 is on again. It
* is returned to VDD, so vv follows the supply ramp and the cell powers up in
* its right state with either input level.
xm4   vv   y    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=${m4_w}  l=${m4_l}
xcv   vv   VDD  sky130_fd_pr__cap_mim_m3_1  w=${cv_w} l=${cv_w}

* ---------------------------------------------------------------------------
* Restoring and output inverters
* ---------------------------------------------------------------------------

* xm5 and xm7 are longer than the least length to hold the leakage of the
* off PMOS at 125 C. A long high run lets vv settle near the input level plus
* a PMOS threshold, so xm6 is wide to bring the restoring threshold below it.
xm5   y    x    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=${m5_w}  l=${m5_l}
xm6   y    x    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${m6_w}  l=${m6_l}
xm7   out  y    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=${m7_w}  l=${m7_l}
xm8   out  y    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${m8_w}  l=${m8_l}

.ends lsup_v1
