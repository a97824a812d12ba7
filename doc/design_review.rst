======================
Design review table
======================

1 Findings of the design review
===============================

Every finding of the Design review of the architecture is answered in the
following table, with its failing case, its severity as the review gave it,
the answer of the current design and the run that covers it. A covering run
is named whether or not it passes yet. The swing rows of the sign-off still
stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The trip point of an inverter that ends the charge pulse moves the
       pad-referred swing by 56 to 101 mV at the skew corners, and the band
       is 120 mV wide.
     - high
     - ``lsdown`` ends the pulse with a comparator, enabled only while the
       pulse lasts, that compares the bond node itself with a
       ``res_high_po`` divider tap of VDD. Its input pair is a matched pair
       of ``pfet_01v8_lvt`` devices on an NMOS mirror. The comparator also
       pulls the input of the last buffer inverter down directly, which
       shortens the loop, and a latch holds the pulse off until the next
       rising input. The static shift of the threshold is still -80 mV to
       +172 mV over the nine corners, so the finding is open.
     - The DC sweep of the threshold at the nine corners in the swing study
       (``benches/study/study.sh threshold kit``), and the link bench at
       every corner in the sign-off run (``swing_min_v`` and
       ``swing_max_v``).
   * - DR-2
     - A plain lvt receiver input at ss_cold levels off near 3 ns of delay
       at any width, and a native input leaks past the 300 nA row.
     - high
     - The input arrangements are to be compared on schematic before the
       receiver layout.
     - Later work. The level-up shifters with the ``levelup`` and
       ``leakage`` benches.
   * - DR-3
     - The off M16 leaks about 470 nA per um at ff_hot and lifts the
       floating pad by about 100 mV over a six-bit run at L = 0.35 um, while
       a channel long enough to stop this costs so much gate charge that the
       saving falls near 23 %.
     - high
     - M16 is one ``pfet_01v8_lvt`` of W = 8 um and L = 0.6 um. It leaks
       336 nA at fs_hot, against 2428 nA for a short device and 1370 nA
       for a stacked pair of the same on current, at 6.5 uW of gate power
       by hand estimate (swing study, section 5). The hold divider of DR-6
       holds the pad against this leakage while the input is low.
     - ``droop_mv`` of the link bench at every corner. The power cost is
       judged later by the power bench.
   * - DR-4
     - A replica load made of the MIM alone misses the diode junctions, the
       plate metal and the receiver gate, which move with other corners or
       with none. It errs by 38 mV at sf and by 44 mV at fs and 125 C.
     - high
     - No replica load is used. The comparator reads the pad itself, so the
       whole load is measured as it is and no tracking error arises.
     - The swing study (section 3 and 4 of the swing study report) and the link bench at every corner.
   * - DR-5
     - Delay rows that pair a rising input with a rising output measure
       across the next data edge, because both shifters invert.
     - medium
     - Each delay is named by its output edge and measured from the input
       edge that causes it, as the locked row texts state.
     - Later work. The level-up shifters and their benches.
   * - DR-6
     - After power-up with the input low, the pad rises only through M16
       leakage and needs about 0.8 ms at tt to reach 0.3 V.
     - medium
     - A hold divider of ``res_high_po``, switched on only while the input
       is low, holds the bond node at about 0.495 of VDD. The pad therefore
       reaches its level after power-up with the input low.
     - The link bench ramps VDD from 0 V in 1 us with the input low, holds
       the input low until 2 us and prints ``powerup_v``, the pad level just
       before the first data edge. This level also counts in
       ``swing_min_v`` at every corner.
   * - DR-7
     - A full sizing per pad load in the crossover bench would take about
       5 h on 2 cores.
     - high
     - In CI the crossover row is judged at tt only, by the equation step
       with the load stepped inside one ngspice run.
     - Later work. The sizing tool and the crossover bench. The CI script
       prints the run time of ``make check``.
   * - DR-8
     - A reference that copies the link's long-channel M16 shows a saving
       near the row, while a reference sized for its own job gave only
       about 8 % against the same link.
     - medium
     - ``fullswing`` is sized for its own job and inherits nothing from the
       link.
     - Later work. The full-swing reference and the power bench.
   * - DR-9
     - The sizing tool refused pad loads below 0.1 pF, while the crossover
       aim is below 250 fF.
     - low
     - The tool accepts loads from 10 fF to 10 pF.
     - Later work. The sizing tool and the crossover bench.

2 Second design review
======================

The second design review raised four cases. Their status is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Status
   * - 1
     - One swing budget is shared by supply and mismatch, and mismatch is
       run at the corners.
     - Open, and listed on the pending list. The reference is a fraction of
       VDD, so the supply alone uses plus or minus 30 mV of the band.
   * - 2
     - The pad floats without limit while the input stays low.
     - Handled by the hold divider. The ``powerup_v`` figure of the link
       bench is the level held after 1 us of low input, at every corner.
   * - 3
     - Bit errors could pass with no power-up charge.
     - Fixed. The PRBS7 seed makes the first bit 0, and the link bench prints
       ``powerup_v``.
   * - 4
     - Receiver delay, leakage and bit errors are never judged with
       mismatch.
     - Not built yet, because the receiver is not built. The level-up
       shifter work must run mismatch samples at the limiting corners.

3 Review of the first study and the swing-closure plan
======================================================

The findings DR-10 to DR-15 of the review that followed the first swing
study, and the diode-card finding of the same study, are answered in the
following table. The figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Diode cards
     - A node held at 0.600 V by two 44 kohm resistors, with two 20 um2
       fingers of each pad clamp and 370 fF, settles at 0.501 V under the
       sign-off's model set and at 0.600 V under the kit's ngspice
       library. The sign-off's cards give the clamps a series resistance
       of picoohms, and ngspice errs by microamperes at the bond node.
     - high
     - The pad keeps its clamps at their size, and the sign-off command is
       not changed. The swing rows carry ``tool:`` rows on the pending
       list. ``make standin`` reruns the sign-off's own link decks with the
       two clamp cards copied from the kit's file and their series
       resistance scaled as in the kit's ngspice library. The ``diodecard``
       bench holds 0.362 V for a 0.600 V divider at tt under the sign-off's
       cards (``signoff sim signoff/link.toml diodecard --corner tt``).
     - The ``diodecard`` stretch row in every sign-off run, and the
       stand-in table that ``make check`` prints.
   * - DR-10
     - A stand-in on the kit's ngspice library disagrees with the
       sign-off's model set at sf_cold about whether the charge pulse fires
       after power-up.
     - high
     - The stand-in changes the two clamp cards of the sign-off's own decks
       and nothing else. No second model library is used.
     - ``make standin``, and its tests on decks without the diode include
       or with two of them.
   * - DR-11
     - Mismatch samples can carry no mismatch, or draws that change between
       runs of one sample.
     - high
     - The stand-in keeps every line of the sign-off's sample decks but the
       diode include, so ``MC_MM_SWITCH=1`` and the fixed seed stay.
     - The stand-in test in which samples 1 and 2 give different drain
       currents and sample 1 run twice gives the same current to the last
       printed digit.
   * - DR-12
     - ``lsdown`` with ``sigpad`` draws 168 uW against 122 uW for a
       three-stage tapered inverter driver at tt, a saving of -38 %.
     - high
     - Open. The swing study gives the power budget and the power of every
       attempt at swing closure.
     - The power study deck of the swing study at tt.
   * - DR-13
     - Bleeding the overshoot off through the hold divider costs more than
       the whole power row.
     - high
     - No attempt bleeds the overshoot off. The attempts of the swing study
       act where the overshoot starts, at the end of the charge pulse.
     - The overshoot and power terms of the swing and power budgets.
   * - DR-14
     - A check of the held level from the resistor ratio alone (0.594 V)
       cannot tell the correct tap (0.588 V) from a swapped one (0.598 V).
     - medium
     - The held level of the link bench at tt is compared with an ngspice
       DC solution of the hold divider with both of its switches, within
       3 mV.
     - The stand-in test of the held level against the divider solution.
   * - DR-15
     - A stand-in on the kit's ngspice library would add at least 8 minutes
       on 8 cores.
     - medium
     - The stand-in uses the sign-off's model set with two cards changed,
       and the link bench limits its time step to 100 ps instead of 20 ps,
       which moved the levels at tt by under 1 mV.
     - The run time of ``make check`` and of the stand-in, written in the
       swing study.
