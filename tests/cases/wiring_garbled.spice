* ===========================================================================
* wiring_garbled.spice  Extracted chain with a capacitor value that is no number
* ===========================================================================

.subckt chain a y VDD VSS
Cw0 VDD VSS 1e-14
Cw1 VDD a 1.5e-15x
.ends chain
