diodecard bench  pad clamps on a divider held at half of VDD
* ===========================================================================
* diodecard.sp  Pad clamps on a half-VDD divider
* ===========================================================================

* Both dividers are equal. Only the first carries the bond node of sigpad,
* whose clamp fingers are its only DC path besides the divider (the MIM and
* the open series resistor carry no DC current). With sound diode cards both
* nodes settle at the same level, because the clamps leak picoamperes.

* ---------------------------------------------------------------------------
* Supplies, dividers and pad
* ---------------------------------------------------------------------------

vdd    VDD  0  {vdd}
vss    VSS  0  0

xrt1   VDD      held     VSS  sky130_fd_pr__res_high_po_0p35  l=10
xrb1   held     VSS      VSS  sky130_fd_pr__res_high_po_0p35  l=10
xrt2   VDD      divider  VSS  sky130_fd_pr__res_high_po_0p35  l=10
xrb2   divider  VSS      VSS  sky130_fd_pr__res_high_po_0p35  l=10

xpad   held  core  VDD  VSS  sigpad

* ---------------------------------------------------------------------------
* Settled levels
* ---------------------------------------------------------------------------

.tran 1n 1u

.control
run
meas tran held    find v(held)    at=1u
meas tran divider find v(divider) at=1u
echo "held_v = $&held"
echo "divider_v = $&divider"
.endc

.end
