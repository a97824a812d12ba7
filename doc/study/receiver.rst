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
lsup_v2    xm4 pulls ``x`` to VDD directly, and the hvt diode xm1 feeds
           ``vv``
lsup_v3    as lsup_v1, with xm9 from VDD to ``x``, gate on ``vv``
=========  ==================================================================

The input PMOS xm2 is a ``pfet_01v8_hvt``. At fs_cold its gate sees VDD less
the 0.54 V input, which is 0.72 V, and it conducts about 87 nA per um there,
against about 2.3 uA per um for a ``pfet_01v8``. The pull-down therefore wins
at every corner without a fight, and the rise edge relies on the charge
stored on ``vv``.

The input device xm3 is an ``nfet_01v8_lvt`` of L = 0.35 um in an isolated
p-well, whose body ``bd`` follows the input. At ss_cold a body at 0.54 V
raises its current at Vgs = 0.54 V from 83 nA to 1.9 uA per um. A body tied
straight to the input forward-biases the body junctions, which draws about
14 uA from the pad at 125 C. The body is therefore coupled to the input by
a 10 um x 10 um MIM capacitor on every edge and held at the input's DC level
by four ``res_xhigh_po_0p35`` resistors of 22 um, which limit the body current
to at most 322 nA.

A MIM reservoir of 12 um x 12 um sits between ``vv`` and VDD. On a falling
input xm2 shares its charge with ``x`` and lifts ``x`` past the threshold of
xm5/xm6 before xm4 is on again. The reservoir is returned to VDD rather than
VSS. A reservoir to VSS held ``vv`` low during the supply ramp, so xm5 turned
on first and a cell with its input low powered up with its output low and
stayed there. With the reservoir to VDD all three cells power up in their
right state at every corner in the ``leakage`` bench.

The sizes are listed in the following table in um. They are the same in
every variant except where the table says otherwise.

========  ===============================  ==============  ===================
Device    Kit device                       W / L           Variants
========  ===============================  ==============  ===================
xm2       ``pfet_01v8_hvt``                4 / 0.15        all
xm3       ``nfet_01v8_lvt``, own p-well    4 / 0.35        all
xcb       ``cap_mim_m3_1``                 10 x 10         all
xrb1-4    ``res_xhigh_po_0p35``            l = 22 each     all
xm4       ``pfet_01v8``                    1 / 0.15        v1, v3
xm4       ``pfet_01v8``                    0.42 / 0.5      v2
xm1       ``pfet_01v8_hvt``, diode         0.42 / 0.15     v2
xm9       ``pfet_01v8``                    0.42 / 0.5      v3
xcv       ``cap_mim_m3_1``                 12 x 12         all
xm5       ``pfet_01v8``                    0.6 / 0.15      all
xm6       ``nfet_01v8_lvt``                0.7 / 0.15      all
xm7       ``pfet_01v8``                    1 / 0.15        all
xm8       ``nfet_01v8``                    0.42 / 0.15     all
========  ===============================  ==============  ===================

2 Testbench of the study
========================

Every figure of sections 3 and 4 comes from one command, run from the
repository root after a sign-off run has left its corner decks in
``build/signoff/link``.

::

    python3 benches/study/receiver/receiver.py

It runs every case at the nine corners, one ngspice thread per run in its own
folder under ``build/receiver/CASE/CORNER``, five runs at a time, and writes
``build/receiver/figures.csv``. The run on 2026-12-24 took 44 s. Each run
takes its model, corner, temperature and seed lines from the sign-off's own
deck of that corner. The cell is a schematic with the drain and source of one
finger of 0.29 um diffusion on every transistor, because the kit's cards
default to no junction area. This makes the figures slower than those of the
plain schematic and closer to the extracted cell.

From the DC state with the input low, the input rises from 0 V to 0.54 V in
1 ns, stays high for 2 us, falls in 1 ns and stays low for 2 us. The output
carries 5 fF. Each delay runs from the input through 0.27 V to the output
through VDD/2 and is named by the output edge. The supply current and the
pad current are averaged over the second half of each hold. These averages
show trends, because ``vv`` is still moving after 2 us at the cold corners.
The settled currents of the specification come from the ``leakage`` bench
(section 5).

3 Input arrangements
====================

Five input arrangements were run on the final sizes of ``lsup_v1``:

- ``lvt``: a plain ``nfet_01v8_lvt`` with its body on VSS.
- ``dt``: the dynamic-threshold device with its body tied to the input.
- ``dt_rc``: the dynamic-threshold device with its body coupled by the MIM
  capacitor and held by the resistor chain (the chosen arrangement).
- ``native``: an ``nfet_03v3_nvt`` of L = 0.5 um with a source-side lvt
  cut-off of 4 um whose gate is on the input.
- ``boost``: an lvt device whose gate is coupled to the input by a 10 um x
  10 um MIM capacitor and held by a keeper at the level of an lvt diode fed
  by the leakage of an off PMOS.

The fall delay of each arrangement is listed in the following table in ns.
"No edge" means that the output did not cross VDD/2 before the next input
edge.

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Case       tt        ss_cold   ss_hot    ff_cold   ff_hot    sf_cold   sf_hot    fs_cold   fs_hot
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
lvt        2.30      12.76     1.88      2.75      1.18      2.99      1.03      13.64     no edge
dt         0.97      1.84      1.07      0.86      0.73      1.26      0.76      1.47      1.22
dt_rc      0.98      1.90      1.08      0.90      0.74      1.28      0.77      1.57      1.26
native     4.44      88.75     3.24      4.29      1.10      6.87      1.17      114.3     no edge
boost      no edge   no edge   no edge   no edge   no edge   no edge   1.07      no edge   no edge
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

The rise delay of each arrangement is listed in the following table in ns.

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Case       tt        ss_cold   ss_hot    ff_cold   ff_hot    sf_cold   sf_hot    fs_cold   fs_hot
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
lvt        0.85      1.56      1.08      0.73      0.97      1.42      1.00      0.69      no edge
dt         0.88      1.64      1.16      0.79      1.03      1.46      1.03      0.74      1.12
dt_rc      0.88      1.64      1.15      0.79      1.02      1.46      1.02      0.74      1.11
native     1.08      2.10      1.52      0.95      1.56      2.08      1.47      0.79      no edge
boost      no edge   no edge   no edge   no edge   16.6      no edge   0.97      no edge   1109
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

The current at the hot corners is listed in the following table in nA: the
VDD current with the input high and low, and the current drawn from the input
with the input high.

=========  ==============  ==============  ==============  ==============  ==============  ==============
Case       ff_hot high     ff_hot low      fs_hot high     fs_hot low      pad, ff_hot     pad, fs_hot
=========  ==============  ==============  ==============  ==============  ==============  ==============
lvt        74.9            23.3            5974            26.6            0.01            0.00
dt         75.1            23.3            60.7            26.6            14670           13820
dt_rc      74.9            23.3            60.7            26.6            321             282
native     74.9            24.8            4559            26.7            0.01            0.00
boost      67.1            32.4            55.1            424.1           4.6             10.1
=========  ==============  ==============  ==============  ==============  ==============  ==============

The plain lvt input needs 12.8 ns at ss_cold and 13.6 ns at fs_cold, and at
fs_hot it does not pull ``x`` down against xm2 at all, which then draws
6 uA. The native input with a cut-off whose gate is on the input is as
weak as the cut-off itself at the cold corners, so it is slower than the plain
lvt input there. The boost fails almost everywhere, because the bias of its
gate is a leakage level that sits far below the threshold at most corners,
and the coupled step of about 0.45 V does not reach it. Its gate also wanders
with the data, because the keeper restores it slowly.

Both dynamic-threshold arrangements are the fastest at every cold corner.
The one tied to the input draws 14 uA from the pad at 125 C, which is about
as much as the pad sink of the level-down shifter, and would move the swing
at the hot corners. The coupled body costs 0.06 ns to 0.10 ns at the cold
corners and draws 322 nA at most. It is chosen.

4 Sizing attempts of lsup_v1
============================

The fall delay at ss_cold and fs_cold and the rise delay at ss_cold do not
meet the 1.5 ns of the specification. Three recorded attempts preceded the
final sizes. Their figures from the same command are listed in the following
table in ns, as fall / rise.

============  ============  ============  ============  =================================
Case          ss_cold       fs_cold       fs_hot        Sizes
============  ============  ============  ============  =================================
attempt1      1.47 / 8.05   1.26 / 2.68   0.90 / 105.6  body tied to the input, xm2 1 um,
                                                        nfet MOS reservoir 3 x 3 to VSS,
                                                        xm5 1 um, xm6 ``nfet_01v8``
                                                        0.42 um
attempt2      2.19 / 3.61   1.68 / 1.64   1.28 / 2.06   coupled body 7 x 7, xm2 4 um,
                                                        MOS reservoir 3 x 3, xm5 0.42 um,
                                                        xm6 lvt 0.7 um
attempt3      1.90 / 1.72   1.57 / 0.76   1.26 / 1.13   coupled body 10 x 10, MOS
                                                        reservoir 6 x 6, xm5 0.6 um
lsup_v1       1.90 / 1.64   1.57 / 0.74   1.26 / 1.11   MIM reservoir 12 x 12 to VDD
============  ============  ============  ============  =================================

The first attempt met the fall delay at ss_cold only because its body was
tied to the input, and its rise failed because a reservoir of 3 um x 3 um
could not lift ``x`` past the threshold of xm5/xm6. Between the attempts,
sweeps of xm2, xm5, xm6, xm7, xm8 and the input width were run with the
scratch form of the same testbench. A wider xm3 lowers the fall delay and
raises the rise delay by about the same time, because its drain and body
capacitance load ``x``. A wider xm5 moves the threshold of the restoring
inverter towards VDD, which helps the fall and costs the rise. No point of
these sweeps met both edges at ss_cold. The best pair was 1.90 ns / 1.64 ns.

Analysis shows why. At ss_cold and 1.14 V the lvt threshold is near 0.6 V
and the PMOS threshold near 0.75 V, so the restoring inverter conducts only
in weak inversion around its switching point. The 1 ns input edge leaves
0.5 ns of ramp after the 0.27 V crossing, and two further inverters follow.
The rows v1_fall, v2_fall and v3_fall at ss_cold and fs_cold and the rise
rows at ss_cold therefore stay printed as unmet, with the figures of the
sign-off run in section 6.

5 Variants and leakage
======================

The three variants as drawn give the following delays in ns, as fall / rise,
from the study command.

=========  ============  ============  ============  ============  ============
Cell       tt            ss_cold       fs_cold       ff_hot        fs_hot
=========  ============  ============  ============  ============  ============
lsup_v1    0.98 / 0.88   1.90 / 1.64   1.57 / 0.74   0.74 / 1.02   1.26 / 1.11
lsup_v2    1.00 / 0.89   1.91 / 1.70   2.01 / 0.75   0.78 / 0.81   1.75 / 0.80
lsup_v3    0.98 / 0.89   1.92 / 1.70   1.60 / 0.75   0.74 / 1.04   1.28 / 1.12
=========  ============  ============  ============  ============  ============

In ``lsup_v2`` xm4 drives ``x`` directly, which halves the rise delay at
fs_hot and ff_hot, where ``vv`` has drooped furthest. It also fights xm3 on
the rising input, which adds 0.44 ns at fs_cold. Without xm1 its virtual node
had no supply at all in the high state, and the cell could power up, or be
found by a DC solution, with ``x`` and ``vv`` both low and its output stuck
low. In ``lsup_v3`` xm9 adds drain capacitance to ``x`` and turns on only
once ``vv`` has fallen by a PMOS threshold, which the reservoir prevents, so
it gains nothing here.

The settled supply current comes from ``benches/leakage.sp``. Each cell is
powered up from 0 V with its input held, and the current is averaged from 90
to 100 us and from 190 to 200 us. The bench fails unless the two averages
agree within 5 % plus 0.1 nA and every output is in its right state. The
figures at the hot corners are listed in the following table in nA. They
come from one scratch run on 2026-12-24 outside the sign-off command, of a
deck made of the sign-off's corner header, the three filled netlists of
``build/netlist`` and ``benches/leakage.sp``, read by
``benches/leakage.py``. No committed command makes this run yet.

=========  ============  ============  ============  ============
Cell       ff_hot low    ff_hot high   fs_hot low    fs_hot high
=========  ============  ============  ============  ============
lsup_v1    23.3          71.6          26.5          57.0
lsup_v2    23.3          101.6         26.5          107.6
lsup_v3    23.3          75.7          26.5          68.1
=========  ============  ============  ============  ============

The figures of ``lsup_v1`` were compared with a hand sum of the currents of
its off devices at ff_hot, each an ngspice operating point of one device at
its own size and drain voltage (``tests/cases/leakage_hand.sp``). With the
input low, xm5 (0.6 um, 22.6 nA), xm3 (4 um) and xm8 (0.42 um) give
23.3 nA, against 23.3 nA from the bench. With the input high, xm7 (1 um,
59.4 nA at the full supply), xm4 (1 um, about 12 nA with ``vv`` drooped to
0.85 V) and xm6 (0.7 um) give 71.4 nA, against 71.6 nA from the bench. The
test ``tests/test_leakage_hand.py`` repeats this comparison within 10 % on
every test run.

``lsup_v1`` is chosen for ``link``. Its delays are within 0.02 ns of the
other variants at the cold corners, and it has the lowest leakage. It is
not yet placed in ``link``, because the level-up cells have no layout in the
project yet.

6 Sign-off figures
==================

No sign-off run has judged the level-up rows yet. The cells have no layout
in the project, so the ``levelup`` and ``leakage`` benches are not in the
sign-off configuration, and the schematic figures above are the only ones.
The bench figures of section 5 come from ngspice runs of the schematic cells
with the sign-off's corner headers, outside the sign-off command.
