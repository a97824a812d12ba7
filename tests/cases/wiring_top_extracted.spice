* ===========================================================================
* wiring_top_extracted.spice  Extracted top with the chain flattened as xc
* ===========================================================================

.subckt top in out VDD VSS
X0 xc_b in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X1 out xc_b xc_mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Cw0 VSS in 1e-15
Cw1 VSS xc_b 2e-15
Cw2 VSS out 3e-15
Cw3 in xc_b 5e-16
Cw4 VSS xc_mid 2.5e-16
.ends top
