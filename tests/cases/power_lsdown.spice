* ===========================================================================
* power_lsdown.spice  Level shifter cut down to one device of each kind
* ===========================================================================

.subckt lsdown in out VDD VSS

* Input inverter
xi1   inb   in    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35
xi2   inb   in    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.35

* Strong bank and weak header
xm16  hd    g16   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=14    l=0.35
xmwh  hw    g17   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.875 l=0.35

* Pass PMOS, on VDD by its body alone
xgq   vg    pbs   vb   VDD  sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.35

* Target divider
xr1   VDD   tap   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=10
xr2   tap   VSS   VSS  sky130_fd_pr__res_xhigh_po_0p35  l=10

* Buffer cell, on VDD past its first two pins
xbuf  pulse g16   VDD  VSS  buffer

.ends

.subckt link in pad core VDD VSS
xdrv  in    pad   VDD  VSS  lsdown
.ends
