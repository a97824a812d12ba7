leakage hand  off currents of lsup_v1 devices at ff_hot
* ===========================================================================
* leakage_hand.sp  Off currents of the lsup_v1 devices, one by one
* ===========================================================================

vdd  VDD  0  {vdd}

* ---------------------------------------------------------------------------
* Input low: xm5, xm8 and xm3 off
* ---------------------------------------------------------------------------

v5   d5   0  0
x5   d5   VDD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.6
v8   d8   0  {vdd}
x8   d8   0    0    0    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35
v3   d3   0  {vdd}
x3   d3   0    0    0    sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.35

* ---------------------------------------------------------------------------
* Input high: xm7, xm6 and xm4 off, vv drooped to 0.75 V
* ---------------------------------------------------------------------------

v7   d7   0  0
x7   d7   VDD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5
v6   d6   0  {vdd}
x6   d6   0    0    0    sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.35
v4   d4   0  0.75
x4   d4   VDD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.7

* A source that takes current in at its positive node reads positive
.control
op
let low  = (i(v5) - i(v8) - i(v3)) * 1e9
let high = (i(v7) - i(v6) + i(v4)) * 1e9
print low high
.endc

.end
