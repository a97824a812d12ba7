* ===========================================================================
* wiring_order.spice  Extracted chain with net a above net b
* ===========================================================================

.subckt chain a y VDD VSS
Cw0 VDD a 1.5e-15
Cw1 VSS a 1.5e-15
Cw2 VDD b 1e-15
Cw3 VSS b 1e-15
.ends chain
