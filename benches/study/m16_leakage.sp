M16 leakage study  off current and on current of the M16 candidates
* ===========================================================================
* m16_leakage.sp  Off and on current of the M16 candidates
* ===========================================================================

vdd   VDD  0  {vdd}
voff  VDD  gate_off  0
von   gate_on  0  0

* Chosen device, single W = 8 um, L = 0.6 um
xa1   da1  gate_off  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.6
va1   da1  0  0.6
xa2   da2  gate_on   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.6
va2   da2  0  0.3

* Single short device of the same on current, W = 4.5 um, L = 0.35 um
xb1   db1  gate_off  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4.5  l=0.35
vb1   db1  0  0.6
xb2   db2  gate_on   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4.5  l=0.35
vb2   db2  0  0.3

* Stacked pair of short devices, W = 9 um each, L = 0.35 um
xc1   mc1  gate_off  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=9  l=0.35
xc2   dc1  gate_off  mc1  VDD  sky130_fd_pr__pfet_01v8_lvt  w=9  l=0.35
vc1   dc1  0  0.6
xc3   mc2  gate_on   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=9  l=0.35
xc4   dc2  gate_on   mc2  VDD  sky130_fd_pr__pfet_01v8_lvt  w=9  l=0.35
vc2   dc2  0  0.3

* Long device, W = 16 um, L = 1 um
xd1   dd1  gate_off  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=16  l=1
vd1   dd1  0  0.6
xd2   dd2  gate_on   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=16  l=1
vd2   dd2  0  0.3

.control
op
let chosen_off_na = i(va1) * 1e9
let chosen_on_ua  = i(va2) * 1e6
let short_off_na  = i(vb1) * 1e9
let short_on_ua   = i(vb2) * 1e6
let stack_off_na  = i(vc1) * 1e9
let stack_on_ua   = i(vc2) * 1e6
let long_off_na   = i(vd1) * 1e9
let long_on_ua    = i(vd2) * 1e6
print chosen_off_na chosen_on_ua short_off_na short_on_ua stack_off_na stack_on_ua long_off_na long_on_ua
.endc

.end
