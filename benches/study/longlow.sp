longlow study  first high bits after the bond node has been low for 1 us
* ===========================================================================
* longlow.sp  High level after a long low run of the bond node
* ===========================================================================

* VDD ramps in 1 us and the input stays low until 1.5 us, so the
* bond node is held first. The input is then high for 1 us, which holds the
* bond node low, and low again for 100 ns.

vdd    VDD  0  pwl(0 0 1u {vdd})
vss    VSS  0  0
vin    in   0  pwl(0 0 1.5u 0 1.5001u {vdd} 2.5u {vdd} 2.5001u 0)

xdut   in  pad  core  VDD  VSS  link

.option method=gear
.tran 100p 2.6u 1.4u 100p

.control
run
meas tran held     find v(pad) at=1.499u
meas tran peak     max  v(pad) from=2.5u to=2.6u
meas tran first    find v(pad) at=2.5049u
meas tran later    find v(pad) at=2.55u
meas tran last     find v(pad) at=2.5999u
echo "held_v = $&held"
echo "peak_v = $&peak"
echo "first_bit_v = $&first"
echo "after_50ns_v = $&later"
echo "after_100ns_v = $&last"
.endc

.end
