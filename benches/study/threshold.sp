threshold study  DC trip of the pulse-ending comparator
* ===========================================================================
* threshold.sp  Trip of the comparator against the bond node
* ===========================================================================

vdd   VDD  0  {vdd}
vss   VSS  0  0
vin   in   0  0
vpad  pad  0  0.3

xdut  in  pad  VDD  VSS  lsdown

* The latch starts in its reset state, as after a rising input
.nodeset v(xdut.en)={vdd}

.control
dc vpad 0.3 0.8 0.001
meas dc trip_v when v(xdut.done)={vdd/2} rise=1
meas dc ref_v find v(xdut.ref) at=0.3
let offset_mv = (trip_v - ref_v) * 1000
print offset_mv
.endc

.end
