* ===========================================================================
* lsdown.spice  Dynamically enabled level-down shifter
* ===========================================================================

.subckt lsdown in out VDD VSS

* ---------------------------------------------------------------------------
* Input inverter and pull-down drive
* ---------------------------------------------------------------------------

xmi1  inb  in   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${inv_wp}  l=0.35
xmi2  inb  in   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${inv_wn}  l=0.35
xmd1  g17  inb  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${drv_wp}  l=0.35
xmd2  g17  inb  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${drv_wn}  l=0.35

* ---------------------------------------------------------------------------
* Enable latch, reset while the input is high, set by the comparator
* ---------------------------------------------------------------------------

xml1  en   inb  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${lat_wp}  l=0.35
xml2  en   done ls1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${lat_wn}  l=0.35
xml3  ls1  b2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${lat_wn}  l=0.35
xml4  enb  en   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${inv_wp}  l=0.35
xml5  enb  en   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${inv_wn}  l=0.35
xml6  en   enb  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=${keep_l}
xml7  en   enb  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=${keep_l}

* ---------------------------------------------------------------------------
* AND gate, M1 to M6
* ---------------------------------------------------------------------------

xm1   nand inb  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${and_wp}  l=0.35
xm2   nand en   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${and_wp}  l=0.35
xm3   nand inb  na1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${and_wn}  l=0.35
xm4   na1  en   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${and_wn}  l=0.35
xm5   pulse nand VDD VDD  sky130_fd_pr__pfet_01v8_lvt  w=${and_wp}  l=0.35
xm6   pulse nand VSS VSS  sky130_fd_pr__nfet_01v8_lvt  w=${and_wn}  l=0.35

* ---------------------------------------------------------------------------
* Buffer chain, M10 to M15
* ---------------------------------------------------------------------------

xm10  b1   pulse VDD VDD  sky130_fd_pr__pfet_01v8_lvt  w=${buf1_wp} l=0.35
xm11  b1   pulse VSS VSS  sky130_fd_pr__nfet_01v8_lvt  w=${buf1_wn} l=0.35
xm12  b2   b1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${buf2_wp} l=0.35
xm13  b2   b1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${buf2_wn} l=0.35
xm14  g16  b2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${buf3_wp} l=0.35
xm15  g16  b2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${buf3_wn} l=0.35

* ---------------------------------------------------------------------------
* Output devices
* ---------------------------------------------------------------------------

xm16  out  g16  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${m16_w}   l=${m16_l}
xm17  out  g17  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${m17_w}   l=0.35

* ---------------------------------------------------------------------------
* Reference divider
* ---------------------------------------------------------------------------

xrt1  VDD  rt1  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_top_l}
xrt2  rt1  rt2  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_top_l}
xrt3  rt2  rt3  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_top_l}
xrt4  rt3  ref  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_top_l}
xrb1  ref  rb1  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_bot_l}
xrb2  rb1  rb2  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_bot_l}
xrb3  rb2  rb3  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_bot_l}
xrb4  rb3  VSS  VSS  sky130_fd_pr__res_high_po_0p35  l=${ref_bot_l}
xmrc  VSS  ref  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${refc_w}  l=${refc_l}

* ---------------------------------------------------------------------------
* Comparator, PMOS-input stage enabled by the pulse
* ---------------------------------------------------------------------------

xmc1  cs   b1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${tail_w}  l=0.35
xmc2  ya   out  cs   VDD  sky130_fd_pr__pfet_01v8_lvt  w=${cmp_w}   l=${cmp_l}
xmc3  done ref  cs   VDD  sky130_fd_pr__pfet_01v8_lvt  w=${cmp_w}   l=${cmp_l}
xmc4  ya   ya   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${mir_w}   l=${mir_l}
xmc5  done ya   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${mir_w}   l=${mir_l}
xmc6  done b1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35

* The comparator also pulls the last buffer input down directly, ahead of
* the latch, to shorten the loop that sets the overshoot
xmk1  b2   done VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${kill_w}  l=0.35

* ---------------------------------------------------------------------------
* Hold divider on the pad while the input is low
* ---------------------------------------------------------------------------

xmh1  ht   in   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${hold_wp} l=0.35
xrh1  ht   hm1  VSS  sky130_fd_pr__res_high_po_0p35  l=${hold_top_l}
xrh2  hm1  out  VSS  sky130_fd_pr__res_high_po_0p35  l=${hold_top_l}
xrh3  out  hm2  VSS  sky130_fd_pr__res_high_po_0p35  l=${hold_bot_l}
xrh4  hm2  hb   VSS  sky130_fd_pr__res_high_po_0p35  l=${hold_bot_l}
xmh2  hb   inb  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${hold_wn} l=0.35

.ends lsdown
