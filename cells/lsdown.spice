* ===========================================================================
* lsdown.spice  Level-down shifter with a replica-biased follower
* ===========================================================================

.subckt lsdown in out VDD VSS

* ---------------------------------------------------------------------------
* Non-overlapped drive of the header M16 and the pull-down M17
* ---------------------------------------------------------------------------

* Every device is at the least length of the specification's device set,
* 0.35 um: the NMOS devices by logic_ln of the design sizes, the PMOS
* devices as drawn here

* g16 = in OR g17, so M16 turns on only once M17 is off
xn1   n1    in    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${nor_wp}  l=0.35
xn2   nor1  g17   n1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=${nor_wp}  l=0.35
xn3   nor1  in    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${nor_wn}  l=${logic_ln}
xn4   nor1  g17   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${nor_wn}  l=${logic_ln}
xm14  g16   nor1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${buf_wp}  l=0.35
xm15  g16   nor1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${buf_wn}  l=${logic_ln}

* g17 = in AND g16, so M17 turns on only once M16 is off
xa1   nand1 in    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${nand_wp} l=0.35
xa2   nand1 g16   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${nand_wp} l=0.35
xa3   nand1 in    na1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${nand_wn} l=${logic_ln}
xa4   na1   g16   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${nand_wn} l=${logic_ln}
xmd1  g17   nand1 VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${drv_wp}  l=0.35
xmd2  g17   nand1 VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${drv_wn}  l=${logic_ln}

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* M16 is a header switch. The native follower units under it stop the bond
* node where their current density equals that of the replica.
xm16  hd    g16   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${m16_w}   l=0.35
xmf1  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf2  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf3  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf4  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf5  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf6  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf7  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf8  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf9  hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf10 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf11 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf12 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf13 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf14 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf15 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmf16 hd    vb    out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}

* Follower bank end dummies. A native device conducts at a gate voltage of
* zero, so each is tied whole to the net it abuts.
xmfd1 out   out   out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmfd2 out   out   out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}

xm17  out   g17   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${m17_w}   l=${logic_ln}

* Pad sink, one unit for every follower unit
xms1  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms2  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms3  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms4  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms5  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms6  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms7  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms8  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms9  out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms10 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms11 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms12 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms13 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms14 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms15 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xms16 out   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}

* Sink bank end dummies
xmsd1 VSS   VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xmsd2 VSS   VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}

* ---------------------------------------------------------------------------
* Replica of one follower unit and one sink unit
* ---------------------------------------------------------------------------

xmrh  rh    VSS   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${reph_w}  l=0.35
xmr   rh    vb    rs   VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmrs  rs    vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}

* Dummies beside the replica units in their banks, each tied to the net it
* abuts
xmrd1 rh    rh    rh   VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmrd2 rs    rs    rs   VSS  sky130_fd_pr__nfet_03v3_nvt  w=${fol_w}   l=${fol_l}
xmsd3 VSS   VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}
xmsd4 rs    rs    rs   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${sink_w}  l=${unit_l}

* ---------------------------------------------------------------------------
* Target divider, tap at 0.515 of VDD
* ---------------------------------------------------------------------------

* Drawn in res_xhigh_po, whose ratio alone sets the tap, for about a sixth of
* the current that res_high_po of the same area draws

xrt1   VDD   dt1    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt2   dt1   dt2    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt3   dt2   dt3    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt4   dt3   dt4    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt5   dt4   dt5    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt6   dt5   dt6    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt7   dt6   dt7    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt8   dt7   dt8    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt9   dt8   dt9    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt10  dt9   dt10   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt11  dt10  dt11   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt12  dt11  dt12   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt13  dt12  dt13   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt14  dt13  dt14   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt15  dt14  dt15   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt16  dt15  dt16   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt17  dt16  dt17   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt18  dt17  dt18   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt19  dt18  dt19   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt20  dt19  dt20   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt21  dt20  dt21   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt22  dt21  dt22   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt23  dt22  dt23   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrt24  dt23  tgt    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_top_l}
xrb1   tgt   db1    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb2   db1   db2    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb3   db2   db3    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb4   db3   db4    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb5   db4   db5    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb6   db5   db6    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb7   db6   db7    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb8   db7   db8    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb9   db8   db9    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb10  db9   db10   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb11  db10  db11   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb12  db11  db12   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb13  db12  db13   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb14  db13  db14   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb15  db14  db15   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb16  db15  db16   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb17  db16  db17   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb18  db17  db18   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb19  db18  db19   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb20  db19  db20   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb21  db20  db21   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb22  db21  db22   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb23  db22  db23   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xrb24  db23  VSS    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=${div_bot_l}
xmtc  VSS   tgt   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${tgtc_w}  l=${tgtc_l}

* ---------------------------------------------------------------------------
* Amplifier holding the replica source at the target
* ---------------------------------------------------------------------------

* Symmetrical OTA with an NMOS pair, whose tail keeps its headroom at 1.14 V
* and -40 C. Every inner node is a diode, so the follower gate is the one
* slow node of the loop.
xma1  d1    tgt   ta   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${amp_w}   l=${amp_l}
xma2  d2    rs    ta   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${amp_w}   l=${amp_l}
xmt1  ta    vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmp1  d1    d1    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmp2  d2    d2    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmo1  vb    d1    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmo2  vb    d1    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmo3  dn    d2    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmo4  dn    d2    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmo5  dn    dn    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${out_w}   l=${out_l}
xmo6  vb    dn    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${out_w}   l=${out_l}
xmbc  VDD   vb    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${vbc_w}   l=${vbc_l}

* Amplifier dummies, off at their rail. The input pair, the output mirror
* and the load mirrors are drawn in fingers of half their width, so each
* dummy here stands for the two end fingers of its island, and xmld2 for the
* two fingers beside mp1.
xmad1 d1    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${amp_w}   l=${amp_l}
xmod1 dn    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${out_w}   l=${out_l}
xmld1 VDD   VDD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}
xmld2 d1    VDD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${load_w}  l=${load_l}

* ---------------------------------------------------------------------------
* Bias current, weak-inversion beta multiplier
* ---------------------------------------------------------------------------

xmb1  vbn   vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk1  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk2  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk3  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk4  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk5  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk6  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk7  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmk8  vbp   vbn   br   VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmb3  vbn   vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${bias_wp} l=${bias_lp}
xmb4  vbp   vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${bias_wp} l=${bias_lp}

* Bias dummies, off at their rail
xmkd1 br    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmkd2 br    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmkd3 br    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmkd4 br    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmbd1 vbn   VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmtd1 ta    VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${unit_w}  l=${unit_l}
xmbd3 vbn   VDD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${bias_wp} l=${bias_lp}
xrr1   br    rr1    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr2   rr1   rr2    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr3   rr2   rr3    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr4   rr3   rr4    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr5   rr4   rr5    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr6   rr5   rr6    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr7   rr6   rr7    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}
xrr8   rr7   VSS    VSS  sky130_fd_pr__res_high_po_0p35  l=${bias_r_l}

* Start-up: while vbn is low, sense is high and pulls vbp down, which
* starts the mirror. Once vbn is up, sense is held low.
xmsa  sense VSS   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=${start_l}
xmsb  sense vbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.0   l=0.35
xmsu  vbp   sense VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35

* The same signal holds the follower gate low until the bias runs, because
* its decoupling to VDD lifts it with the supply ramp
xmsc  vb    sense VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35

.ends lsdown
