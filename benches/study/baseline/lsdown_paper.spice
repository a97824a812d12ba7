* ===========================================================================
* lsdown_paper.spice  Open-loop pulsed level-down shifter, study baseline
* ===========================================================================

.subckt lsdown in out VDD VSS

* ---------------------------------------------------------------------------
* Input inverter and enabling chain
* ---------------------------------------------------------------------------

xi1   inb    in     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=0.35
xi2   inb    in     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.75  l=0.35

* The chain length sets the charge time, 1.0 ns at tt. The paper's pass
* device and clamp (M7 to M9) are replaced by this static chain, so the
* pulse ends by logic and not on a threshold.
xe1   e1     inb    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.77
xe2   e1     inb    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.77
xe3   e2     e1     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.77
xe4   e2     e1     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.77
xe5   en     e2     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.77
xe6   en     e2     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.77

* ---------------------------------------------------------------------------
* AND gate, M1 to M6
* ---------------------------------------------------------------------------

xm1   nand   inb    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35
xm2   nand   en     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35
xm3   nand   inb    na   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.35
xm4   na     en     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.35
xm5   pulse  nand   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35
xm6   pulse  nand   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35

* ---------------------------------------------------------------------------
* Buffer inverters to M16, M10 to M15
* ---------------------------------------------------------------------------

xm10  b1     pulse  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35
xm11  b1     pulse  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35
xm12  b2     b1     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=0.35
xm13  b2     b1     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.75  l=0.35
xm14  g16    b2     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35
xm15  g16    b2     VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.35

* ---------------------------------------------------------------------------
* Drive of M17
* ---------------------------------------------------------------------------

xmd1  g17    inb    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35
xmd2  g17    inb    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.35

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

xm16  out    g16    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=7.5   l=0.35
xm17  out    g17    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.35

.ends lsdown
