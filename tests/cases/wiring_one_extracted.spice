* ===========================================================================
* wiring_one_extracted.spice  Extracted single transistor
* ===========================================================================

.subckt one g d VSS
X0 d g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35
Cw0 VSS g 1e-15
.ends one
