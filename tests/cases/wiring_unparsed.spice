* ===========================================================================
* wiring_unparsed.spice  Extracted chain with a resistor line
* ===========================================================================

.subckt chain a y VDD VSS
Cw0 VDD VSS 1e-14
R0 a y 10
.ends chain
