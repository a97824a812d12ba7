* ===========================================================================
* padload_garbled.spice  Pad netlist with an unreadable element
* ===========================================================================

.subckt sigpad pad core VDD VSS
cground  pad  VSS  200f
q1 pad VSS VDD npnmodel
.ends sigpad
