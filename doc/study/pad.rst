====================
Analog signal pad
====================

1 Design
========

``sigpad`` is a bond pad with two ESD clamp diodes, a bond capacitance and a
series resistor towards the core. The pad is 70 um x 70 um of met5 with a
60 um x 60 um passivation opening. Met1 to met4 lie beneath it at full size
and are tied to met5 by via rings of 3 um width outside the opening, so no via
sits under the bond area. The devices are drawn by the kit's Magic generators
in one row below the pad, with the supply rails along the lower edge.

The parts of the cell are listed in the following table. Sizes come from the
``[sigpad]`` table of the design sizes.

==================  ====================================  ==================================
Part                Device                                Size
==================  ====================================  ==================================
ESD to VSS          ``sky130_fd_pr__diode_pw2nd_05v5``    8 fingers of 1 um x 20 um,
                                                          160 um2, 336 um perimeter
ESD to VDD          ``sky130_fd_pr__diode_pd2nw_05v5``    8 fingers of 1 um x 20 um,
                                                          160 um2, 336 um perimeter
Bond capacitance    ``sky130_fd_pr__cap_mim_m3_1``        3 units of 10 um x 6.18 um
Series resistor     ``sky130_fd_pr__res_high_po_5p73``    w = 5.73 um, l = 6 um, 413 ohm
==================  ====================================  ==================================

The resistor value is the DC resistance of the extracted netlist at tt, taken
from an ngspice operating point with 10 mV across the resistor.

2 Ports
=======

Every port is labelled on metal in the top cell, as listed in the following
table.

======  ======================================  =================================
Port    Layer and place                         Description
======  ======================================  =================================
pad     met3 on the left pad edge, and met5     bond node
        over the opening
core    met2 on the right cell edge             bond node behind the resistor
VDD     met2 rail on the left cell edge         clamp supply, n-well of the
                                                pd2nw diode
VSS     met3 rail on the left cell edge         ground, substrate and MIM bottom
                                                plates
======  ======================================  =================================

The pad net is also reachable on met1 and met4 along a bus below the pad that
spans the whole cell width.

3 Pad load
==========

3.1 Method
----------

The pad load is the charge that moves the bond node from 0 V to 0.6 V, divided
by 0.6 V, on the netlist extracted by ``signoff extract signoff/link.toml
sigpad``. The ``padload`` testbench drives the bond node with a voltage ramp
of 2 ns and integrates the currents of the VDD and VSS sources over 4 ns.

The charge is read at the rails and not at the source on the bond node. The
kit's ``pd2nw_05v5`` model has a series resistance of a few picoohms at these
areas, so ngspice computes the current through it with rounding errors of
several microamperes. A source on the bond node reported 9 pF to 18 pF for a
58 fF diode in scratch runs, while the rail currents gave the expected 58 fF. The
ramp is kept short because junction leakage at 125 C, integrated over a 1 us
ramp, lowered the ff_hot figure by about 4 %.

3.2 Load by part
----------------

The load at tt is split by part in the following table. The figures were made
by ``python3 benches/padparts.py build/extracted/sigpad.spice``, which drives
each group of extracted elements alone with the same ramp and sums the charge
at its rails.

=========================================  ============  =========
Part                                       Load (fF)     Share
=========================================  ============  =========
MIM, 3 units                               385.6         39.1 %
pw2nd diode                                199.5         20.2 %
pd2nw diode                                114.6         11.6 %
Pad and wiring metal                       278.7         28.3 %
Resistor and core node                     7.4           0.8 %
Total                                      985.7         100 %
=========================================  ============  =========

The share of the load that is not MIM is 60.9 %. Of the metal, 249 fF is
capacitance to VSS and 30 fF is capacitance to VDD, as listed in the extracted
netlist. Note that the capacitance between the pad and the core node carries
no charge, because the core node follows the pad through the resistor, so the
part split leaves it out. The parts add up to the total within 0.01 fF.

The ``padload`` testbench gives 985.75 fF at tt with
``signoff sim signoff/link.toml padload --corner tt``, which is 0.08 % above
the 985 fF aimed at for the cell alone. Of this, 144.3 fF returns through VDD,
which is the pd2nw diode and the metal facing the n-well and the VDD rail.

3.3 Corners
-----------

The load at every corner of the sign-off configuration is listed in the
following table. Each row was made by ``signoff sim signoff/link.toml padload
--corner NAME``.

==========  =========  ================  ================
Corner      Load (fF)  Through VDD (fF)  Through VSS (fF)
==========  =========  ================  ================
tt          985.8      144.3             841.4
ss_cold     1065.8     148.0             917.8
ss_hot      1095.6     157.1             938.5
ff_cold     881.5      130.8             750.7
ff_hot      903.7      137.9             765.8
sf_cold     940.7      151.2             789.5
sf_hot      964.0      160.5             803.5
fs_cold     1002.5     127.8             874.7
fs_hot      1031.3     134.7             896.6
==========  =========  ================  ================

The load spans 881.5 fF to 1095.6 fF, which is -10.6 % to +11.1 % of tt. The
specification's 2 % band applies at tt only, and the spread across corners is
what the replica load must track.

4 ESD clamps
============

Each clamp has 160 um2 of junction in eight stripes of 1 um x 20 um, which
gives 336 um of junction perimeter. Narrow stripes were chosen so that the
perimeter, where the forward current of a diode concentrates, is large for a
given capacitance. No current rating for ``diode_pw2nd_05v5`` or
``diode_pd2nw_05v5`` was found in the kit's published documentation, so the
size rests on the capacitance budget and on common practice for primary
clamps, not on a rating. ESD strength is not verified by simulation.

5 Layout checks
===============

The layout passes the kit's KLayout DRC deck and Magic's full rule set with no
violation, and LVS matches 6 devices and 4 ports against the schematic. Magic
extraction with capacitance only gives 389.6 fF of wiring capacitance over all
nets. The cell area is 10542 um2. These results come from ``signoff run
signoff/link.toml --only drc,lvs,pex`` with ``sigpad`` as the only listed
cell. Density and antenna rules were not run, because the sign-off runs them
only on cells marked as finished tiles.

6 Open items
============

The part split of section 3.2 is made at tt with typical passives only,
because the helper reads the kit's process sections and not the sign-off's
passive corners. The load of the extracted ``link``, which adds the level-down
output devices and the receiver input, is not measured here.
