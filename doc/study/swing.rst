=========================
Level-down shifter swing
=========================

1 Design
========

``lsdown`` charges the bond node for the length of a pulse on every falling
input edge and discharges it fully through M17 on every rising edge. The
pulse is started by an AND gate of the inverted input and an enable latch,
passed through a chain of three inverters to the gate of the output PMOS
M16, and ended by a comparator that watches the bond node itself. A resistive
hold divider takes over once the pulse has ended and holds the bond node at a
fixed fraction of VDD for as long as the input stays low.

The blocks of the cell are listed in the following table. Sizes come from the
``[lsdown]`` table of the design sizes.

======================  ===========================================================
Block                   Devices and function
======================  ===========================================================
Input inverter, driver  ``inb`` from ``in``, and the M17 gate drive from ``inb``
Enable latch            reset high while the input is high, set low by the
                        comparator once the last buffer input is high
AND gate, M1 to M6      ``pulse`` is ``inb`` and the latch output
Buffer chain, M10-M15   three inverters from ``pulse`` to the M16 gate
M16                     ``pfet_01v8_lvt``, W = 8 um, L = 0.6 um
M17                     ``nfet_01v8_lvt``, W = 8 um, L = 0.35 um
Reference divider       eight ``res_high_po_0p35`` in series, tap at 0.32 of
                        VDD, with a MOS capacitor on the tap
Comparator              PMOS input pair of W = 4 um, L = 0.35 um on a tail
                        switch enabled by the pulse, NMOS mirror load, an
                        idle pull-down, and a direct pull-down of the last
                        buffer input
Hold divider            four ``res_high_po_0p35`` from a PMOS switch at VDD to
                        an NMOS switch at VSS, with the bond node at 0.495 of
                        the chain, switched on only while the input is low
======================  ===========================================================

The circuit keeps the AND gate and the buffer chain of the proposed
level-down shifter of "Low Swing TSV Signaling using Novel Level Shifters
with Single Supply Voltage" (section IV-A). It
does not keep the pass transistor M7 and the clamp M8 and M9. In the paper the
pulse node is driven through M7 and rests near the threshold of M9, which
leaves the next inverter partly on. Here the pulse node is the output of a
static CMOS gate and rests at VSS, so leakage cannot lift it and the clamp has
no work to do.

The comparator output ends the pulse by two paths. It sets the latch, which
removes the pulse at the AND gate, and it pulls the input of the last buffer
inverter down directly, which turns M16 off without waiting for the latch,
the AND gate and the first two buffers. The
latch may only be set while the last buffer input is high, so a glitch of the
comparator output at the start of the pulse cannot end it.

2 Threshold element
===================

The pulse-ending threshold was swept in DC at the nine corners with
``benches/study/study.sh threshold kit``. The bond node is swept from 0.3 V
to 0.8 V with the input low and the latch reset, and the trip is the bond node
voltage at which the comparator output crosses VDD/2. The results are listed
in the following table as the trip against the reference tap.

==========  ==============  ==========  ===========
Corner      Reference (V)   Trip (V)    Shift (mV)
==========  ==============  ==========  ===========
tt          0.403           0.366       -37.0
ss_cold     0.383           0.369       -14.9
ss_hot      0.382           0.315       -67.2
ff_cold     0.423           0.392       -31.4
ff_hot      0.422           0.541       +118.4
sf_cold     0.383           0.378       -5.2
sf_hot      0.382           0.414       +31.5
fs_cold     0.424           0.344       -79.6
fs_hot      0.422           0.595       +172.2
==========  ==============  ==========  ===========

The shift spans -79.6 mV to +172.2 mV, far outside the plus or minus 12 mV
that the Design review of the architecture (DR-1) asks of the threshold
element. The comparator is
a single-ended stage whose output must rise to VDD/2 against its mirror load,
and its gain at the trip is low, so the shift follows the ratio of PMOS to
NMOS strength. In the link the pulse ends on the first part of this rise,
through the direct pull-down of the last buffer input, and the reference tap
was moved down to centre the swing at tt. The static shift therefore does not
map one to one onto the swing, but it is the main cause of the spread in
section 4. A comparator with a second gain stage and a symmetric output was
tried in scratch runs that are not part of the repository. Its static
shift stayed within -7 mV to +12 mV at the nine corners, but its
mirror nodes made the loop about 1 ns slower, which cost more than it gained.

3 Replica timing against direct comparison
==========================================

The replica-timed variant is the same cell with the comparator input moved
from the bond node to a replica node. The replica is a one-tenth copy of M16
and M17 charging a one-tenth copy of the extracted pad load mix at tt, made of
a MIM for the MIM and metal share and both diodes at the pad's area to
perimeter ratio. It is generated by ``benches/study/study.sh replica`` from
the built netlist. The swing of both variants at the nine corners is listed
in section 4.

The direct comparison was chosen. It measures the load that the swing rows
judge, so no tracking error between pad and replica enters the budget, and it
costs no replica charge. The replica variant was not drawn.

4 Swing at the nine corners
===========================

4.1 Kit models
--------------

The swing of the schematic with the kit's models is listed in the following
table, from ``benches/study/study.sh link kit``. Each run took 3 min to
10 min, against about 20 s with the diagnostic card of section 4.2.

==========  ============  ============  ============  ==========
Corner      Power-up (V)  Least (V)     Greatest (V)  Droop (mV)
==========  ============  ============  ============  ==========
tt          0.744         0.593         0.744         -0.3
ss_cold     0.664         0.589         0.664         -0.0
ss_hot      0.594         0.594         0.594         0.0
ff_cold     0.657         0.656         0.657         0.1
ff_hot      0.546         0.546         0.651         0.9
sf_cold     0.560         0.560         0.578         -5.7
sf_hot      0.510         0.510         0.551         -17.1
fs_cold     0.781         0.691         0.781         -0.1
fs_hot      0.469         0.469         0.702         1.6
==========  ============  ============  ============  ==========

The same bench on the extracted netlists is listed in the following table.
The figures come from the ``signoff run signoff/link.toml`` inside a run of
``.ci/run`` on a clean clone of this design.

==========  ============  ============  ============  ==========
Corner      Power-up (V)  Least (V)     Greatest (V)  Droop (mV)
==========  ============  ============  ============  ==========
tt          0.356         0.356         0.645         -69.2
ss_cold     0.306         0.306         0.550         205.3
ss_hot      0.266         0.266         0.580         195.8
ff_cold     0.533         0.533         0.715         1.2
ff_hot      0.394         0.394         0.694         0.2
sf_cold     0.258         0.152         0.541         183.2
sf_hot      0.285         0.285         0.587         141.4
fs_cold     0.342         0.342         0.700         -32.1
fs_hot      0.344         0.344         0.687         -35.0
==========  ============  ============  ============  ==========

On the schematic the held level (``powerup_v``) scatters from 0.47 V to
0.78 V with no pattern that follows process, supply or temperature. On the
extracted netlists it lies between 0.26 V and 0.53 V at every corner, far below the 0.495 of VDD that the hold divider sets. The same
extracted netlist (``signoff extract signoff/link.toml link``) with the
diagnostic card of section 4.2 gives a held level of 0.586 V, a least level
of 0.586 V, a greatest level of 0.693 V and a droop of -93.6 mV at tt, in a
plain ngspice run of the link bench. The held level then agrees with the
schematic, so the layout does not cause the low levels, and the kit's diode
card does. The greatest level is 64 mV above that of the schematic. The wiring
capacitance of the comparator loop is the likely cause, which was not
isolated.

4.2 Diagnostic diode model
--------------------------

The kit's ``diode_pd2nw_05v5`` card sets a series resistance of
600e-12 ohm per um2 of junction. At the 160 um2 of the pad clamp this is a
few picoohms, and ngspice then computes the current through it with rounding
errors of microamperes. A scratch run of the bare diode at a fixed 0.3 V with
VDD ramped showed a current that jumps in steps of 7.6 uA, which is 2^-17 A,
while the same card with the series resistance removed gave the expected
capacitive current of 0.12 uA. On the pad, whose only DC path while the
input is low is the hold divider, this error acts as a spurious current that
lifts the settled level. It also slows each link run from about 20 s to about
3 min.

The runs below use a copy of that one card, made at run time in the run
folder, with the series resistance removed. Every other model is the kit's.
These figures serve only to judge the circuit. They are not sign-off
figures, and the sign-off runs use the kit's card.

The swing with the diagnostic card is listed in the following table, from
``benches/study/study.sh link diag``.

==========  ============  ============  ============  ==========
Corner      Power-up (V)  Least (V)     Greatest (V)  Droop (mV)
==========  ============  ============  ============  ==========
tt          0.587         0.587         0.629         -40.5
ss_cold     0.551         0.551         0.587         -34.4
ss_hot      0.559         0.559         0.602         -40.5
ff_cold     0.617         0.617         0.666         -46.8
ff_hot      0.622         0.622         0.684         -58.9
sf_cold     0.547         0.547         0.591         -42.4
sf_hot      0.555         0.555         0.590         -32.8
fs_cold     0.619         0.619         0.681         -59.5
fs_hot      0.627         0.627         0.700         -68.3
==========  ============  ============  ============  ==========

With the diagnostic card the swing stays above 0.540 V at every corner. It
passes 0.660 V at the four corners at 1.26 V, by up to 40 mV at fs_hot. The
settled level follows VDD because both the reference tap and the hold divider
are fractions of VDD, and the overshoot of the pulse grows with the supply.
This is the supply line of the swing budget, plus or minus 30 mV, and it
leaves too little of the band for the overshoot spread.

The replica-timed variant with the diagnostic card is listed in the
following table, from ``benches/study/study.sh replica diag``. It uses the
same reference tap as the direct comparison, which was not tuned again for
the replica.

==========  ============  ============  ============  ==========
Corner      Power-up (V)  Least (V)     Greatest (V)  Droop (mV)
==========  ============  ============  ============  ==========
tt          0.587         0.587         0.840         -241.2
ss_cold     0.551         0.551         0.742         -176.0
ss_hot      0.559         0.559         0.811         -232.9
ff_cold     0.617         0.617         0.849         -223.2
ff_hot      0.622         0.622         0.859         -224.4
sf_cold     0.547         0.547         0.725         -141.9
sf_hot      0.555         0.555         0.817         -246.8
fs_cold     0.619         0.619         0.879         -248.3
fs_hot      0.627         0.627         0.898         -253.6
==========  ============  ============  ============  ==========

At the same tap the replica variant lands 100 mV to 230 mV higher than the
direct comparison. Because the tap was not tuned for it, the level says
little, but the spread of the greatest level across the corners does. It is
173 mV for the replica (0.725 V to 0.898 V) against 113 mV for the direct
comparison (0.587 V to 0.700 V), which is a second reason for the direct
comparison.

5 Droop and the choice of M16
=============================

The candidates for M16 were compared for off current with the pad at 0.6 V
and for on current with the pad at 0.3 V with
``benches/study/study.sh leakage kit``. The gate capacitance is a hand
estimate of W L Cox with Cox = 8.4 fF/um2 plus 0.3 fF/um of overlap on each
side, and the gate power is that capacitance switched over 1.2 V at 100 MHz.

=======================  ========  =========  =========  ========  ===========
M16 candidate            On tt     Off        Off        Gate C    Gate power
                         (uA)      ff_hot     fs_hot     (fF)      (uW)
                                   (nA)       (nA)
=======================  ========  =========  =========  ========  ===========
W 8, L 0.6 (chosen)      245       127        336        45        6.5
W 4.5, L 0.35            274       1302       2428       16        2.3
Stacked 2 x W 9, L 0.35  264       656        1370       59        8.5
W 16, L 1                278       63         178        144       20.7
=======================  ========  =========  =========  ========  ===========

The chosen device leaks 336 nA at fs_hot. The hold divider has a Thevenin
resistance of about 22 kohm, so this current lifts the held level by about
7 mV. The short device would lift it by 53 mV and the stacked pair by 30 mV.
The long device gains 5 mV over the chosen one for three times its gate
power.

The ``droop_mv`` figure of the link bench is negative at every corner in
section 4. The pad lands above the hold level at the end of the pulse and the
hold divider pulls it back down over the run, so the droop is the decay of the
overshoot and not a leakage drift.

6 Power-up and a held low input
===============================

The link bench ramps VDD from 0 to the corner's supply in 1 us with the input
low and keeps the input low until 2 us. ``powerup_v`` is the bond node 0.1 ns
before the first data edge, and it is counted in ``swing_min_v``. The hold
divider charges the pad during the ramp, so no separate power-up pulse is
needed. With the diagnostic card the level at tt and ss_cold is 0.587 V and
0.551 V (section 4.2). With the kit's card it is given in section 4.1.

The same divider holds the pad while the input stays low for any length of
time, which answers the case of an unlimited low input in the second design
review. The
``powerup_v`` figure is this held level after 1 us, at every corner.

7 Open items
============

The swing rows are not met. With the kit's models the settled level carries
the spurious diode current of section 4.2. With the diagnostic card the rows
fail at the 1.26 V corners. The threshold element misses its plus or minus
12 mV. A reference that does not follow VDD, as the second design review
proposes, would free most of the supply line and is the next step.

In the same sign-off run, 36 of the 40 mismatch samples at tt gave a least
level of 0.344 V and a greatest level of 0.698 V. The other 4 stopped with a
time step too small in ngspice, which the sign-off reports as an error under
the pending mismatch rows. The planted fault could not be judged, because the
row it must break fails without it.

The run of ``.ci/run`` on a clean clone spent 2420 s in ``make check`` on
this machine's 8 cores, of which 1698 s went to the specification rows and
699 s to the fault run. ``make check`` was not timed on 2 cores. With link
runs of 3 min to 10 min under the kit's diode card, it cannot end within the
60 minutes that the CI budget allows on 2 cores, so that budget is missed
until the link runs are fast again.

The crossings of process against passive corner were not run for this
report, because the study decks read the kit's process sections only, and the
replica ratio of charge over swing against the pad was not measured because
the replica was not chosen. Mismatch samples are run only by the sign-off.
