* ===========================================================================
* devices_kinds.spice  Pad diodes, poly resistors and MIM capacitors
* ===========================================================================

.subckt kinds pad core VDD VSS
xdn  VSS   pad   sky130_fd_pr__diode_pw2nd_05v5   area=160 perim=336
xdp  pad   VDD   sky130_fd_pr__diode_pd2nw_05v5   area=160 perim=336
xrh  pad   mid   VSS  sky130_fd_pr__res_high_po_5p73   w=5.73 l=6
xrx  mid   core  VSS  sky130_fd_pr__res_xhigh_po_0p35  l=14.55
xc1  pad   VSS   sky130_fd_pr__cap_mim_m3_1  w=10 l=6.18
xc2  core  VSS   sky130_fd_pr__cap_mim_m3_2  w=4  l=4
.ends kinds
