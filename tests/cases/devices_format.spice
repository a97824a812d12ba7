* ===========================================================================
* devices_format.spice  Upper case, continuation lines and inline comments
* ===========================================================================

.SUBCKT FORMAT IN OUT VDD VSS
XP1  OUT  IN  VDD  VDD  SKY130_FD_PR__PFET_01V8_LVT ; pull-up
+ W = 1  L = 0.35
* A comment line between a line and its continuation
XN1  OUT  IN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=0.42 $ pull-down
+ L=3.4e-1
XN2  OUT  IN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35 $ l=0.15
.ENDS FORMAT
