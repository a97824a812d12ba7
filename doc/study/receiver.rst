=====================================
Level-up shifter input arrangements
=====================================

1 Design
========

The three level-up shifters follow the circuit of Puri et al. as described in
"Low Swing TSV Signaling using Novel Level Shifters with Single Supply
Voltage", section IV-B. The input inverter xm2/xm3 takes its supply from the
virtual node ``vv``. While the input is low, xm4 holds ``vv`` at VDD and the
restoring inverter xm5/xm6 sees a full-rail input on node ``x``. While the
input is high, xm4 is off and ``vv`` falls until xm2 stops conducting. The
inverter xm7/xm8 drives the output, so every cell inverts, and ``link`` as a
whole keeps the polarity of its input.

The variants differ as follows.

=========  ==================================================================
Cell       Difference
=========  ==================================================================
lsup_v1    xm4 pulls ``vv`` to VDD, gate on the restoring output ``y``
lsup_v2    xm4 pulls ``x`` to VDD directly, and the long diode xm1
           feeds ``vv``
lsup_v3    as lsup_v1, with xm9 from VDD to ``x``, gate on ``vv``
=========  ==================================================================

Every transistor is an ``nfet_01v8_lvt`` or a ``pfet_01v8_lvt`` at
L = 0.35 um or more, so a pull-up that must be weak is made weak by its
length. The input PMOS xm2 is 0.6 um / 1 um. At fs_cold its gate sees VDD
less the 0.54 V input, which is 0.72 V, and an lvt PMOS there conducts about
16 uA per um at L = 0.35 um and 3.0 uA per um at L = 1 um (scratch operating
points of one device, as are the other per-um figures of this section). The
pull-down must still win against this current on every rising input,
because ``vv`` is at VDD until xm4 turns off.

The input device xm3 is an ``nfet_01v8_lvt`` of 2 um / 0.35 um in an
isolated p-well, whose body ``bd`` follows the input. At ss_cold a body at
0.54 V raises its current at Vgs = 0.54 V, with the drain at VDD, from
0.10 uA to 12 uA per um in a scratch operating point of one device. A body
tied straight to the input forward-biases the body junctions, which draws
about 7.7 uA from the pad at 125 C. The body is therefore coupled to the
input by a 10 um x 10 um MIM capacitor on every edge and held at the input's
DC level by four ``res_xhigh_po_0p35`` resistors of 22 um, which limit the
body current to at most 281 nA.

A MIM reservoir of 12 um x 12 um sits between ``vv`` and VDD. On a falling
input xm2 shares its charge with ``x`` before xm4 is on again. The reservoir
is returned to VDD rather than VSS. A reservoir to VSS held ``vv`` low during
the supply ramp, so xm5 turned on first and a cell with its input low powered
up with its output low and stayed there. With the reservoir to VDD all three
cells power up in their right state at every corner in the ``leakage``
bench.

In a long high run ``vv`` falls until xm2 stops conducting, which is near the
input level plus a PMOS threshold. The settled level is 0.71 V to 0.75 V at
ff_hot, tt, ff_cold and fs_cold in scratch DC solutions of ``lsup_v1``. On
the next falling input ``x`` can only rise to that level before xm4 turns
on, so the restoring inverter is skewed low by a long xm5 (0.42 um / 0.6 um)
and a wide xm6 (1 um). An off ``pfet_01v8_lvt`` at fs_hot leaks about 1.2 uA per um at
L = 0.35 um, 330 nA per um at L = 0.5 um and 50 nA per um at L = 1 um, so xm5
and xm7 are at least 0.5 um long and of the least width.

The sizes are listed in the following table in um. They are the same in
every variant except where the table says otherwise.

========  =================================  ==============  ===================
Device    Kit device                         W / L           Variants
========  =================================  ==============  ===================
xm2       ``pfet_01v8_lvt``                  0.6 / 1         all
xm3       ``nfet_01v8_lvt``, own p-well      2 / 0.35        all
xcb       ``cap_mim_m3_1``                   10 x 10         all
xrb1-4    ``res_xhigh_po_0p35``              l = 22 each     all
xm4       ``pfet_01v8_lvt``                  1 / 0.7         v1, v3
xm4       ``pfet_01v8_lvt``                  0.42 / 8        v2
xm1       ``pfet_01v8_lvt``, diode           0.42 / 8        v2
xm9       ``pfet_01v8_lvt``                  0.42 / 16       v3
xcv       ``cap_mim_m3_1``                   12 x 12         all
xm5       ``pfet_01v8_lvt``                  0.42 / 0.6      all
xm6       ``nfet_01v8_lvt``                  1 / 0.35        all
xm7       ``pfet_01v8_lvt``                  0.42 / 0.5      all
xm8       ``nfet_01v8_lvt``                  0.42 / 0.35     all
========  =================================  ==============  ===================

2 Testbench of the study
========================

Every figure of sections 3 and 4 comes from one command, run from the
repository root with the sign-off's corner decks below the folder given to
``--signoff`` (as ``spec/link/CORNER/run.sp``).

::

    python3 benches/study/receiver/receiver.py --signoff DECKS --workers 3

It runs every case at the nine corners, one ngspice thread per run in its own
folder under ``build/receiver/CASE/CORNER``, three runs at a time, and writes
``build/receiver/figures.csv``. The run on 2026-12-24 read the decks of the
present sign-off configuration and took 90 s. Each run takes its model,
corner, temperature and seed lines from the sign-off's own deck of that
corner. The cell is a schematic with the drain and source of one finger of
0.29 um diffusion on every transistor, because the kit's cards default to no
junction area. This makes the figures slower than those of the plain
schematic and closer to the extracted cell.

From the DC state with the input low, the input rises from 0 V to 0.54 V in
1 ns, stays high for 2 us, falls in 1 ns and stays low for 2 us. The output
carries 5 fF. Each delay runs from the input through 0.27 V to the output
through VDD/2 and is named by the output edge. The supply current and the
pad current are averaged over the second half of each hold. These averages
show trends, because ``vv`` is still moving after 2 us at the cold corners.
The high hold is ten times that of the ``levelup`` bench, so ``vv`` has
fallen further and the rise delays of the study are longer than those of the
bench at the hot corners. The settled currents and the delays of the
specification come from the ``leakage`` and ``levelup`` benches (section 5).

3 Input arrangements
====================

Five input arrangements were run on the final sizes of ``lsup_v1``, every one
within the device set:

- ``lvt``: a plain ``nfet_01v8_lvt`` with its body on VSS.
- ``dt``: the dynamic-threshold device with its body tied to the input.
- ``dt_rc``: the dynamic-threshold device with its body coupled by the MIM
  capacitor and held by the resistor chain (the chosen arrangement).
- ``native``: an ``nfet_03v3_nvt`` of L = 0.5 um with a source-side lvt
  cut-off of 4 um / 0.35 um whose gate is on the input.
- ``boost``: an lvt device whose gate is coupled to the input by a 10 um x
  10 um MIM capacitor and held by a keeper of 0.42 um / 4 um at the level of
  an lvt diode fed by the leakage of an off lvt PMOS.

The fall delay of each arrangement is listed in the following table in ns.
"No edge" means that the output did not cross VDD/2 before the next input
edge.

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Case       tt        ss_cold   ss_hot    ff_cold   ff_hot    sf_cold   sf_hot    fs_cold   fs_hot
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
lvt        6.32      22.16     4.17      no edge   2.45      4.47      2.05      no edge   no edge
dt         1.69      2.69      2.12      1.35      1.31      1.78      1.61      3.41      2.10
dt_rc      1.70      2.75      2.13      1.37      1.31      1.79      1.60      3.68      2.15
native     3.91      14.60     3.26      5.44      1.79      3.92      1.92      no edge   4.95
boost      no edge   no edge   no edge   no edge   no edge   no edge   no edge   0.73      no edge
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

The rise delay of each arrangement is listed in the following table in ns.

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Case       tt        ss_cold   ss_hot    ff_cold   ff_hot    sf_cold   sf_hot    fs_cold   fs_hot
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
lvt        2.70      2.23      3.60      no edge   2.83      2.08      2.99      no edge   no edge
dt         2.92      2.48      3.90      2.19      2.96      2.24      3.16      2.95      3.61
dt_rc      2.92      2.47      3.89      2.19      2.95      2.24      3.15      2.95      3.60
native     4.25      3.16      5.92      3.13      4.62      3.15      5.22      no edge   5.12
boost      no edge   no edge   no edge   no edge   5.59      no edge   no edge   2.64      3.41
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

The current at the hot corners is listed in the following table in nA: the
VDD current with the input high and low, and the current drawn from the input
with the input high.

=========  ==============  ==============  ==============  ==============  ==============  ==============
Case       ff_hot high     ff_hot low      fs_hot high     fs_hot low      pad, ff_hot     pad, fs_hot
=========  ==============  ==============  ==============  ==============  ==============  ==============
lvt        102.7           32.2            3555            71.4            0.0             0.0
dt         102.7           32.2            218.6           71.4            7675            7144
dt_rc      102.7           32.2            218.6           71.4            280.7           246.5
native     102.7           32.5            218.6           71.5            0.0             0.0
boost      474.9           1841            797.9           4336            0.0             0.1
=========  ==============  ==============  ==============  ==============  ==============  ==============

The plain lvt input needs 22 ns at ss_cold, and at ff_cold, fs_cold and
fs_hot it does not pull ``x`` down against xm2 at all. At fs_hot xm2 then
draws 3.6 uA. The native input with a cut-off whose gate is on the input is
faster than the plain lvt input, but it is limited by its cut-off, itself a
plain lvt device, so it needs 14.6 ns at ss_cold and never switches at
fs_cold. The boost fails almost everywhere, because the bias of
its gate is a leakage level that sits far from the threshold at most corners,
and at the hot corners it leaves the input device partly on in the low state,
which draws up to 4.3 uA.

Only the two dynamic-threshold arrangements switch at every corner, and
they give the lowest worst-case delay. Their fall is the fastest at every
corner but fs_cold, where the boost happens to have its gate bias near the
threshold. The plain lvt input rises up to 0.3 ns sooner, because its body
is on VSS and loads ``x`` less, but where it switches at all its fall is 1.3
to 8 times slower. The one tied to the input draws 7.7 uA from the pad at
125 C, which is of the order of the pad sink of the level-down shifter, and
would move the swing at the hot corners. The coupled body costs up to 0.06 ns at every corner but fs_cold,
where it costs 0.27 ns, and draws 281 nA at most. It is kept.

4 Sizing attempts of lsup_v1
============================

In the study the final ``lsup_v1`` meets the 1.5 ns of the specification
only with its fall at ff_cold and ff_hot. Three recorded attempts preceded
the final sizes. Their figures from the same command are listed in the following table
in ns, as fall / rise. Widths and lengths are in um, and a device not named
has its final size.

============  =============  =============  =============  ==============  ================================
Case          ss_cold        ss_hot         fs_cold        fs_hot          Sizes
============  =============  =============  =============  ==============  ================================
attempt1      3.13 / 8.38    2.79 / 13.75   2.90 / 10.48   2.41 / 16.01    every pull-up 1 um long or
                                                                           more: xm2 0.42 / 2, xm3 4,
                                                                           xm4 1 / 1, xm5 1 / 1, xm6 0.7,
                                                                           xm7 2 / 1
attempt2      1.70 / 2.34    1.47 / 3.95    1.87 / 4.02    1.32 / 531.4    short pull-ups: xm2 0.42 / 0.5,
                                                                           xm3 4, xm4 0.42 / 1, xm5
                                                                           0.42 / 0.5, xm6 0.42,
                                                                           xm7 0.6 / 0.5
attempt3      2.75 / 2.30    2.15 / 3.74    3.87 / 2.79    2.25 / 3.96     xm2 0.71 / 1, xm3 2.04, xm4
                                                                           0.83 / 0.71, xm5 0.42 / 0.7,
                                                                           xm6 0.83, xm7 0.43 / 0.5
lsup_v1       2.75 / 2.47    2.13 / 3.89    3.68 / 2.95    2.15 / 3.60     final sizes of section 1
============  =============  =============  =============  ==============  ================================

The first attempt made every PMOS weak by length. Its long xm5 and xm7 load
``x`` and ``y`` with gates of 1 um2 and 2 um2, and its xm2, 2 um long,
charged ``x`` from ``vv`` too slowly, so the rise took 7 ns to 16 ns. The
second attempt took the short pull-ups and was the fastest falling attempt,
but in a long high run its ``vv`` fell to 0.58 V at fs_hot, below the
threshold of the restoring inverter, and the rise waited for the leakage of
xm4 (531 ns).

The third attempt and the final sizes came from two passes of a coordinate
search in scratch runs of the same testbench at tt, ss_cold, fs_cold, fs_hot, ff_hot
and sf_cold. The search lowered the worst delay of those corners, and a
settled supply current above 240 nA at ff_hot or fs_hot in a DC solution
counted against a point. Its best point (3.64 ns) was rounded to the final
sizes. In further scratch runs, 45 random points of the same ranges were no
better than 4.8 ns. A longer xm2 (1 um / 2 um to 3 um / 3 um) raised ``vv``
at fs_hot after 2 us by up to 0.07 V, but left the fall at fs_cold at 3.7 ns
to 7.4 ns and slowed the rise at fs_hot to 4.4 ns or more.

The stage delays of the final cell show where the time goes. At fs_cold
``x`` takes 2.1 ns to fall through VDD/2, because xm2 is strongest there and
xm3 weakest, and the long xm5 then needs 1.2 ns to raise ``y``. At ss_hot
and fs_hot ``vv`` has fallen to 0.83 V and 0.76 V after 2 us, so ``x``
needs 2.2 ns to 2.6 ns to rise through VDD/2. A shorter xm2 speeds the rise
but lets ``vv`` fall below the restoring threshold, and a wider one loses
the fall at fs_cold. The delay rows therefore stay printed as unmet wherever
the ``levelup`` bench of section 5 exceeds 1.5 ns, with the best figures
there.

5 Variants and leakage
======================

The three variants as drawn give the following delays in ns, as fall / rise,
from the study command.

=========  ============  ============  ============  ============  ============  ============
Cell       tt            ss_cold       ss_hot        fs_cold       ff_hot        fs_hot
=========  ============  ============  ============  ============  ============  ============
lsup_v1    1.70 / 2.92   2.75 / 2.47   2.13 / 3.89   3.68 / 2.95   1.31 / 2.95   2.15 / 3.60
lsup_v2    3.00 / 3.80   4.67 / 2.94   3.86 / 5.26   10.18 / 3.81  2.32 / 4.02   4.69 / 5.87
lsup_v3    1.72 / 2.96   2.81 / 2.53   2.16 / 3.96   3.75 / 2.98   1.33 / 3.01   2.24 / 3.62
=========  ============  ============  ============  ============  ============  ============

In ``lsup_v2`` xm4 drives ``x`` directly. Within the device set xm4 is an lvt
PMOS that stays fully on until ``y`` rises, so it fights xm3 together with
xm2 on every rising input. Even at 8 um long it adds 1.0 ns to 6.5 ns to the
fall, and the weak xm4 no longer speeds the rise, so ``lsup_v2`` is the
slowest cell on both edges at every corner. Its diode xm1 is 8 um long for
the same reason, because it feeds xm2 through the whole high state. In
``lsup_v3`` ``vv`` settles about 0.5 V below VDD in a long high run, which
leaves xm9 conducting into xm3. xm9 must therefore be 16 um long to hold the
high-state current below 300 nA, and at that length it changes the delays of
the study by at most 0.09 ns.

The delay rows of the specification come from ``benches/levelup.sp``, whose
high and low holds last 200 ns, read by ``benches/levelup.py``. The settled
supply current comes from ``benches/leakage.sp``. Each cell is powered up
from 0 V with its input held, and the current is averaged from 90 to 100 us
and from 190 to 200 us. The bench fails unless the two averages agree within
5 % plus 0.1 nA and every output is in its right state. Both benches were
run on 2026-12-24 as scratch runs outside the sign-off command, at the nine
corners. Each deck was made of the sign-off's corner header up to its
``.include cells.spice`` line, the three netlists filled by
``cells/fill.py`` from the design sizes, and the bench. No committed command
makes these runs yet.

The delays of the ``levelup`` bench are listed in the following table in ns,
as fall / rise.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ============  ===========
Cell       tt           ss_cold      ss_hot       ff_cold      ff_hot       sf_cold      sf_hot       fs_cold       fs_hot
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ============  ===========
lsup_v1    1.56 / 1.56  2.49 / 1.68  1.91 / 1.98  1.31 / 1.26  1.23 / 1.92  1.72 / 1.72  1.49 / 1.76  3.73 / 1.50   1.90 / 2.38
lsup_v2    2.83 / 2.08  4.49 / 2.00  3.59 / 2.75  2.34 / 1.66  2.23 / 3.11  3.07 / 1.97  2.78 / 2.37  22.25 / 2.07  4.13 / 4.19
lsup_v3    1.57 / 1.56  2.51 / 1.69  1.93 / 1.99  1.31 / 1.26  1.25 / 1.91  1.73 / 1.73  1.50 / 1.77  3.77 / 1.50   1.96 / 2.34
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ============  ===========

The settled supply current of the ``leakage`` bench is listed in the
following table in nA, as input low / input high. At tt, ff_cold and fs_cold
the bench fails and prints no figure for any cell, because the high-state
current of ``lsup_v3`` is still rising after 200 us.

=========  ============  ===============  ==========  ===========  ============  ===========  =============
Cell       ss_cold       ss_hot           ff_hot      sf_cold      sf_hot        fs_hot       tt, ff_cold, fs_cold
=========  ============  ===============  ==========  ===========  ============  ===========  =============
lsup_v1    0.00 / 0.05   0.37 / 1.44      32.2 / 101  0.00 / 0.04  0.62 / 0.66   71.4 / 218   fails
lsup_v2    0.00 / 0.05   0.37 / 4.17      32.3 / 144  0.00 / 0.04  0.62 / 1.95   71.4 / 239   fails
lsup_v3    0.00 / 0.05   0.37 / 4.69      32.2 / 150  0.00 / 0.04  0.62 / 2.52   71.4 / 274   fails
=========  ============  ===============  ==========  ===========  ============  ===========  =============

Read from the waveforms of the failed corners with the bench's own averages,
``lsup_v1`` and ``lsup_v2`` settle there below 4 nA in both states. The
high-state current of ``lsup_v3`` moves from 2.19 nA to 2.75 nA at tt, from
1.51 nA to 2.07 nA at ff_cold and from 8.76 nA to 10.6 nA at fs_cold, because
``vv`` is still falling at these temperatures and xm9 turns on as it falls.
Scratch DC solutions put the settled figure at 3.5 nA, 5.2 nA and 13.0 nA.

The figures of ``lsup_v1`` were compared with a hand sum of the currents of
its off devices at ff_hot, each an ngspice operating point of one device at
its own size and drain voltage (``tests/cases/leakage_hand.sp``). With the
input low, xm5 (0.42 um / 0.6 um, 31.8 nA), xm3 (2 um) and xm8 (0.42 um)
give 32.2 nA, against 32.2 nA from the bench. With the input high, xm7
(0.42 um / 0.5 um, 65.1 nA at the full supply), xm4 (1 um / 0.7 um, 36.2 nA
with ``vv`` drooped to 0.75 V) and xm6 (1 um) give 101.4 nA, against
101.4 nA from the bench. The test ``tests/test_leakage_hand.py`` repeats
this comparison within 10 % on every test run.

``lsup_v1`` is chosen for ``link``. ``lsup_v3`` is within 0.09 ns of it at
every corner of both benches, slightly faster on some rising edges of the
``levelup`` bench and slower on every falling edge. ``lsup_v1`` has the lower
leakage and settles at every corner. It is not yet placed in ``link``,
because the level-up cells have no layout in the project yet.

The rows of ``lsup_v1`` that miss the 1.5 ns limit in the ``levelup`` bench
are listed in the following table, each with its figure in ns.

==========  ====================================================================
Row         Corners and figures
==========  ====================================================================
v1_fall     fs_cold 3.73, ss_cold 2.49, ss_hot 1.91, fs_hot 1.90, sf_cold 1.72,
            tt 1.56
v1_rise     fs_hot 2.38, ss_hot 1.98, ff_hot 1.92, sf_hot 1.76, sf_cold 1.72,
            ss_cold 1.68, tt 1.56, fs_cold 1.50 (1.5045)
==========  ====================================================================

``v1_fall`` meets the limit at ff_cold, ff_hot and sf_hot (1.49 ns), and
``v1_rise`` only at ff_cold. Every delay row of ``lsup_v2`` misses at every
corner, by the most at fs_cold fall (22.25 ns). ``lsup_v3`` misses at the
same corners as ``lsup_v1``, except its rise at fs_cold, which prints
1.5000 ns, at the limit. The
leakage rows meet 300 nA at every corner where the bench prints a figure,
and the worst is 274 nA (``v3_high``, fs_hot).

The ``levelup`` bench holds each input state for 200 ns, and the cells
fail in the traffic of the link. Behind the extracted link, on ``core``,
``lsup_v2`` was seen failing at every corner, tt included, under sustained
PRBS7 data at 5 ns per bit. Its ``vv`` is fed only by the long diode xm1,
so it walks down over some hundreds of nanoseconds until ``x`` no longer
reaches the restoring threshold, and the output then stays low. The 32-bit
window of the link bench hides most of this. With ``lsup_v1`` or
``lsup_v3`` there, the first bit after a long idle with the link input low
was seen lost at tt, ss_cold, ss_hot, sf_cold and sf_hot. The idle holds the
bond node and the receiver input high, so ``vv`` settles near the input
level plus a PMOS threshold, and the first rising output is several
nanoseconds slower than the edges that follow. No fixed sampling latency
then reads all 32 bits. The receiver delay in the link was seen above
1.5 ns at most corners. These cases stand on
the pending list with the rows they fail.

6 Sign-off figures
==================

No sign-off run has judged the level-up rows yet. The cells have no layout
in the project, so the ``levelup`` and ``leakage`` benches are not in the
sign-off configuration, and the schematic figures above are the only ones.
The bench figures of section 5 come from ngspice runs of the schematic cells
with the sign-off's corner headers, outside the sign-off command.
