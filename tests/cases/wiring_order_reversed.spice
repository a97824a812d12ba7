* ===========================================================================
* wiring_order_reversed.spice  Extracted chain with net b above net a
* ===========================================================================

.subckt chain a y VDD VSS
Cw0 VDD b 1.5e-15
Cw1 VSS b 1.5e-15
Cw2 VDD a 1e-15
Cw3 VSS a 1e-15
.ends chain
