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
     - No threshold element ends a pulse any more. The bond node stops where
       native followers reach the current density of a replica, whose source
       an OTA holds at a ``res_xhigh_po`` divider tap. The held level stands
       2 mV below to 8 mV above the tap over the nine corners on the
       extracted link (swing study, section 4.1), within the plus or minus
       12 mV that the finding asks. The first design's comparator shifted
       by -80 mV to
       +172 mV.
     - ``benches/study/budget.py`` on the extracted link at the nine
       corners (held level against the tap), the stand-in test of the held
       level against a DC solution of the divider, and the link bench in
       every sign-off run.
   * - DR-2
     - A plain lvt receiver input at ss_cold levels off near 3 ns of delay
       at any width, and a native input leaks past the 300 nA row.
     - high
     - Five input arrangements were compared on schematic before layout
       (receiver study, section 3). The input is a dynamic-threshold lvt
       device in an isolated p-well whose body is coupled to the input by a
       MIM capacitor and held by a resistor chain, and the input PMOS is an
       hvt device. The fall delay at ss_cold and fs_cold and the rise delay
       at ss_cold stay above 1.5 ns after three recorded attempts (receiver
       study, section 4), and these rows stay on the pending list.
     - ``benches/study/receiver/receiver.py`` for the arrangements at the
       nine corners, and ``tests/test_leakage_hand.py`` for the leakage
       figure against the off devices' currents. The ``levelup`` and
       ``leakage`` benches exist but are not yet in the sign-off
       configuration, because the level-up cells have no layout in the
       project yet, so no sign-off run has judged these rows.
   * - DR-3
     - The off M16 leaks about 470 nA per um at ff_hot and lifts the
       floating pad by about 100 mV over a six-bit run at L = 0.35 um, while
       a channel long enough to stop this costs so much gate charge that the
       saving falls near 23 %.
     - high
     - The bond node no longer floats while the input is low. The followers
       and the pad sink hold it at the replica level against any leakage, so
       M16 is a short header of L = 0.35 um. The level still creeps up by
       10 mV to 38 mV over the longest run, because the followers settle in
       weak inversion (swing study, section 4.1).
     - ``droop_mv`` of the link bench at every corner, printed by the
       stand-in. The power cost is judged later by the power bench.
   * - DR-4
     - A replica load made of the MIM alone misses the diode junctions, the
       plate metal and the receiver gate, which move with other corners or
       with none. It errs by 38 mV at sf and by 44 mV at fs and 125 C.
     - high
     - No replica load is used. The replica copies one follower unit and one
       sink unit at their current density, which sets a level and not a
       charge, so the pad load enters only the settling time.
     - The swing study (section 3 and 4 of the swing study report) and the link bench at every corner.
   * - DR-5
     - Delay rows that pair a rising input with a rising output measure
       across the next data edge, because both shifters invert.
     - medium
     - Each delay is named by its output edge and measured from the input
       edge that causes it, as the locked row texts state. The measurement
       ``benches/delay.py`` serves the ``levelup`` bench, and it fails on an input edge that no output edge of the
       right sense follows before the next input edge.
     - ``tests/test_delay.py`` on synthetic inverting and non-inverting
       waveforms, and ``tests/test_levelup.py`` for the ``levelup`` bench
       script. The ``link`` bench does not yet hold the receiver, so the
       receiver delay in the link is not measured yet.
   * - DR-6
     - After power-up with the input low, the pad rises only through M16
       leakage and needs about 0.8 ms at tt to reach 0.3 V.
     - medium
     - The followers charge the bond node as soon as the bias runs. A clamp
       holds the follower gate low until then, because its decoupling to VDD
       lifts it with the supply ramp.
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
       bench holds 0.361 V for a 0.600 V divider at tt under the sign-off's
       cards (the ``diodecard_held`` row of ``signoff run``), and 0.600 V
       when the sign-off's own deck of that bench is rerun with the two
       cards scaled as the stand-in scales them.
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
     - Met by the power study, not yet by a locked bench. The follower
       design of attempt 6 draws 120.2 uW on the extracted link against
       162.0 uW for the tapered driver on the extracted pad, a saving of
       25.8 % (swing study, section 4.3). Attempt 4 saved 18.2 %.
     - The power study of the swing study at tt, until the power bench and
       the full-swing reference exist.
   * - DR-13
     - Bleeding the overshoot off through the hold divider costs more than
       the whole power row.
     - high
     - The follower design has no overshoot to bleed, because the followers
       stop the bond node at the replica level. The hold divider is gone.
     - The swing of the link bench at every corner, and the power study.
   * - DR-14
     - A check of the held level from the resistor ratio alone (0.594 V)
       cannot tell the correct tap (0.588 V) from a swapped one (0.598 V).
     - medium
     - The held level of the link bench at tt is compared with an ngspice
       DC solution of the target divider, within 3 mV.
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

4 Review of the follower design
===============================

The replica-biased follower design was reviewed on schematic, with the
stand-in diode cards and short decks of the reviewer's own. The review read
the version with M16 of 10 um, sink units of 1 um and the tap at 0.51 of VDD,
and its figures are of that version. The layout was drawn while the review
ran, and the sizes moved afterwards to M16 of 14 um and the tap at 0.515 of
VDD. Attempt 6 of the swing study then changed sizes and device lengths, the
divider material and the floor plan, but no connection (sink units of
1.45 um, M17 of 1.5 um at L = 0.15 um), and attempt 7 moved every drive
device and M17 to L = 0.35 um (M17 of 2.8 um). Its findings are answered in
the following table, and no finding has been mended yet. The failing cases
keep the figures of the reviewed version, and the answers give those of
attempt 6 unless they name attempt 7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F-1
     - After the bond node has been low for 1 us, the first high bits peak
       at 0.666 V (ff_cold), 0.667 V (fs_cold), 0.662 V (ff_hot) and
       0.661 V (fs_hot), and at 0.719 V at ss, -40 C, 1.26 V with low
       resistors and capacitors. The follower gate is kicked up while the
       node is low and the OTA needs about 400 ns to pull it back. The
       32-bit pattern holds no run long enough to show it.
     - high
     - Open. More output current or a slew boost in the OTA (attempt 5,
       not kept). With attempt 7, 50 ns into the high run the level is
       0.674 V (ff_cold), 0.667 V (ff_hot), 0.676 V (fs_cold) and 0.666 V
       (fs_hot) (swing study, section 7).
     - The long high input of the link bench's window, judged by the swing
       rows at every corner and sample and rerun by ``make standin``
       (swing study, section 5.2), where attempt 7 reaches 0.674 V
       (fs_cold), and ``benches/study/longlow.py``. Listed as a miss.
   * - F-2
     - At ff_hot with high resistors and capacitors, a crossing, the
       power-up is not settled at 2 us (0.667 V), because the decoupling to
       VDD lifts the follower gate and the OTA lowers it at about
       0.5 V/us.
     - high
     - Open. The same OTA change, or a clamp held until the bias has
       settled. With attempt 6 the crossing holds 0.662 V at 2 us.
     - ``make crossings``, outside CI. Listed on the pending list under the
       crossings row.
   * - F-3
     - With 12 seeds each, ss_hot seed 11 gives a least level of 0.538 V
       and fs_hot seed 5 a greatest level of 0.668 V. At tt the OTA offset
       has a sigma of 6.5 mV and the replica to pad match 5.7 mV.
     - medium
     - Open. The mismatch rows are judged at tt only, where the 40 samples
       stay inside the band. Larger pair, loads and replica units would
       widen the margin. With the long high input of the link bench's
       window, ten fixed-seed samples of the extracted attempt 7 give
       0.542 V at the least at ss_hot and 0.679 V at fs_hot, seven of
       ten above the band (swing study, section 5.2).
     - The mismatch rows of the sign-off and the stand-in.
   * - F-4
     - The static current is 16.4 uA at tt with the bond node high, of
       which the pad sink takes 10.7 uA, against a guide of about 4 uA.
     - medium
     - Not mended. With attempt 6 the static current at tt is 20.4 uA with
       the bond node high, of which the pad sink takes 15.8 uA, and 4.6 uA
       with the bond node low (a DC operating point of the extracted link
       from a scratch deck that is not kept in the project).
       The sink sets the settling of the followers, and a smaller one moves
       the least level at ss_hot below the band (swing study, section 4.4).
     - The power study.
   * - F-5
     - The PMOS decoupling of the follower gate falls to 0.65 pF at ss_cold
       and 0.74 pF at sf_cold, against about 2 pF elsewhere, because its
       gate-source voltage falls below the threshold.
     - medium
     - Open. A MIM capacitor would hold its value at every corner.
     - The link bench at ss_cold and sf_cold.
   * - F-6
     - At fs_cold the start-up stays partly on (sense at 0.525 V), and
       draws about 20 nA from ``vb`` and ``vbp``.
     - low
     - Open. A longer start-up PMOS or a wider sense NMOS.
     - None yet.
   * - F-7
     - At sf_hot the OTA output mirror has 0.17 V across it against a
       saturation voltage of 0.13 V, and the loop gain falls to 24 dB. The
       loop is stable with 81 to 90 degrees of phase margin.
     - low
     - Not changed. The held level still lies within 8 mV of the tap.
     - ``benches/study/budget.py`` at the nine corners.
   * - F-8
     - The native units sit on the lower edge of their length bin
       (L = 0.5 um), where the current changes steeply with L.
     - low
     - Not changed. Replica and followers are identical units, so a common
       shift of L cancels. Local L mismatch is not in the model.
     - The mismatch rows.
   * - F-9
     - The locked power row names no corners, and at ff_hot the saving on
       schematic is 23.5 %.
     - low
     - Open together with the power row.
     - The power bench, once it exists.

5 Review of the dynamically enabled plan
========================================

The review of the plan for the dynamically enabled level-down shifter and
the device set raised findings DR-16 to DR-21. DR-16 to DR-19 concern the
dynamically enabled form, which stands on schematic only as attempt 8 of the
swing study (section 8) and is not laid out, so they stay open. Every
finding is answered in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-16
     - If only M16 and the full sink are switched, the strong followers
       stay on ``vb`` after the pulse, their drain node empties into the
       pad, and at ff_hot and fs_hot the off M16 leaks into the pad.
     - high
     - Open. Attempt 8 cuts the strong followers at their gates: a
       transmission gate connects their gate line to ``vb`` during the
       pulse and a stacked pull-down holds it at VSS after it. On
       schematic the levels hold the band at the nine corners (swing study,
       section 8.4). With the bond node low at ff_hot the off M16 still
       leaks 16.1 uA through the strong followers into the pad that M17
       holds low (section 8.5). Not laid out.
     - ``benches/study/budget.py`` with the cells of
       ``doc/study/attempts/attempt8.patch`` at the nine corners, and
       ``benches/static.py`` at ff_hot.
   * - DR-17
     - The end of the rise is a weak-inversion tail with a time constant
       C·n·Vt/I_sink, about 3.5 ns at ss_hot, which M16 and the followers
       do not change.
     - high
     - Open. In attempt 8 at ss_hot the pulse lasts the whole bit and the
       pad ends the first bit at 0.544 V, 47 mV under the held level, with
       a tail of about 4 ns (swing study, section 8.4). The equations of
       the slew and the tail give 0.5430 V at ss_hot and 0.5880 V at tt
       against 0.543 V and 0.586 V simulated, and the pulsed sink draws
       about twice its static current because its drain lifts ``vbn``
       (section 8.6). A larger sink during the pulse is not tried yet.
     - ``benches/study/charge.py``, which fails unless the level and the
       shortfall below the held level agree within 10 %, and
       ``tests/test_charge.py``.
   * - DR-18
     - After a long high input the followers' channel charge kicks ``vb``
       and the next high run ends above the band at the four 1.26 V
       corners.
     - high
     - Open. In attempt 8 the strong bank is off ``vb`` while the pad is
       low, but it pushes charge into ``vb`` at each pulse, which the
       capacitor from the gate line to ``g16`` balances at tt only (swing
       study, section 8.3). ``benches/study/longlow.py`` on attempt 8
       gives 0.636 V to 0.654 V 50 ns into the high run at the four
       1.26 V corners, against 0.666 V to 0.676 V before, but 0.674 V at
       ss_cold (section 8.4). The link bench's window now holds a long
       high input and a low first bit (swing study, section 5.2), and
       attempt 7 misses ``swing_max`` there at ff_cold, ff_hot, fs_cold
       and fs_hot, up to 0.674 V.
     - The long high input in the link bench's window, with
       ``tests/test_swing.py`` and ``tests/test_prbs.py`` on the window's
       checks, ``make standin``, and ``benches/study/longlow.py``.
   * - DR-19
     - The static current with the bond node high is about 20 uA against a
       guide of 4 uA, and the power row has almost nothing left.
     - high
     - Open. ``benches/static.py`` gives 20.43 uA for attempt 7 on the
       extracted link and 5.55 uA for attempt 8 on schematic at tt, within
       6 uA and over the 4 uA aim, with a budget by supply group (swing
       study, section 8.5). Attempt 8 saves 22.4 % at tt on schematic, and
       its step before the last 12.4 % at ff_hot and 32.1 % at ss_cold.
     - ``make static`` and ``benches/study/power.py`` at tt, ff_hot and
       ss_cold, then the power bench, once it exists.
   * - DR-20
     - The sign-off's link decks take 200 s to 340 s each on its diode
       cards, and ``make check`` was estimated at about 80 minutes on a
       2-core machine, against the 60 minutes that CI has.
     - high
     - The link bench starts from its operating points and simulates
       185 ns instead of 2.16 us (swing study, section 5.3). On the
       sign-off's own cards a corner deck took 4.8 s against 67.7 s with
       the window, and a sample deck 5.1 s against 57.4 s. A clean-clone
       ``.ci/run`` of commit 4a1de2f on 2 cores spent 646 s in
       ``make check``, 183 s of it in the specification rows and 263 s in
       the long-run bench, against 55 minutes (section 9).
     - The timed run of ``.ci/run`` on 2 cores in the swing study,
       section 9, whose phases ``make check`` prints.
   * - DR-21
     - ``lsdown`` had seven ``nfet_01v8_lvt`` at L = 0.15 um, and
       ``lsup_v1`` to ``lsup_v3`` used ``pfet_01v8_hvt``, ``pfet_01v8`` and
       ``nfet_01v8`` at L = 0.15 um. The sign-off does not judge flavour
       or length.
     - high
     - Every cell is within the set: ``make devices`` lists 100
       transistors of the filled schematics under ``cells/`` and none
       outside the set or under its least length. ``lsdown`` has its drive
       devices and M17 at L = 0.35 um with widths chosen again (swing
       study, section 4.5), and the level-up cells use lvt devices only,
       the weak pull-ups made weak by length (receiver study). The
       saving and the receiver delays were measured again.
     - ``make devices``, which ``make check`` runs, and
       ``tests/test_devices.py``: each least length and just under it, a
       forbidden flavour, the made-up model ``nokit``, a missing, empty or
       garbled file, a netlist without transistors, and the filled
       ``lsdown`` and ``lsup_v1`` of commit d0136e2, which fail and name
       every transistor outside the set.

6 Review of the dynamically enabled candidate
=============================================

A fresh review of attempt 8 on schematic (swing study, section 8) was made
before its layout. Its runs used the schematic ``lsdown`` of attempt 8 with
M17 at 2.8 um (step 15), the extracted ``sigpad`` and the stand-in cards, on
the sign-off's corner decks, with scratch history decks outside the
repository for the toggle and the long high input. Its findings E-1 to E-11
are answered in the following table. The review judges the candidate not
ready for layout. A layout was drawn afterwards as a study, and its
extracted runs (swing study, section 8.7) confirm E-1, change E-5 and add
the wiring to E-11. ``cells/lsdown.spice`` keeps attempt 7.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E-1
     - Each pulse and the pad fall after it leave a net charge on
       ``vb``, because the strong follower gates are connected to ``vb``
       itself through the transmission gate. Under the 100 MHz square
       wave the level at the end of a high bit falls from 0.645 V to
       0.436 V over 49 periods at ss_cold, from 0.620 V to 0.429 V at
       fs_cold and from 0.546 V to 0.531 V at ss_hot. The PMOS capacitor
       on ``vb`` holds 0.63 pF at ss_cold against 1.95 pF at tt.
     - high
     - Open. A buffer of ``vb`` with its own supply current must drive
       the gate line, and the decoupling of ``vb`` must hold its value
       over 0.18 V to 0.61 V. With an ideal unity buffer the level at
       ss_cold stays put but sits at 0.669 V to 0.682 V, because of E-2
       and E-4. On the extracted step 25, ``vb`` falls from 0.527 V to
       0.437 V within four pulses at ss_cold and the least level is
       0.507 V, and the same what-if gives 0.585 V to 0.682 V (swing
       study, section 8.7). Attempt 9 drives the gate line from a
       push-pull driver held at ``vb`` by its own replica and amplifier,
       and its extracted link stays in the band under the 100 MHz toggle
       at the nine corners, at -34.7 % saving at tt (section 8.9).
     - A 100 MHz toggle phase judged against the band, in the link bench
       or the power bench, not built yet.
   * - E-2
     - At the cold corners the transmission gate hardly conducts with
       ``vb`` near 0.52 V to 0.61 V, so the follower gates ride 224 mV
       above ``vb`` during the first pulse at ss_cold, and the first
       high bit after a long high input reads 0.654 V with a peak of
       0.674 V.
     - high
     - Open. The gate line needs a low impedance that does not depend on
       ``vb`` being far from either rail. The lvt pull-up of attempt 9
       follows ``vb`` from 0.195 V to 0.61 V on schematic (swing study,
       section 8.9).
     - ``benches/study/longlow.py`` at ss_cold and fs_cold (swing study,
       section 8.4), then the long high input in the link bench.
   * - E-3
     - The drain switch of the pulsed sink lifts ``vbn`` by 48 mV to 71
       mV during every pulse, so the pulsed sink draws several times the
       replica's density and the pulse aims the pad under the held
       level.
     - high
     - Open. The lift is measured and enters the charge equations (swing
       study, section 8.6). A capacitor on ``vbn`` removed it and pushed
       ss_cold above the band (step 17).
     - ``benches/study/charge.py`` and a ``vbn`` probe in
       ``benches/study/budget.py``.
   * - E-4
     - M16 turns off before the pull-down has taken the follower gates
       to VSS, so ``hd`` empties into the pad after each pulse by 4 mV
       to 34 mV, worst at fs_hot.
     - high
     - Open. The followers must be cut before M16 turns off. Attempt 9
       switches the gate-line driver from the NAND output, two stages
       before ``g16``, so ``vg`` is at VSS before M16 turns off (swing
       study, section 8.9).
     - The settle term of ``benches/study/budget.py`` on the extracted
       link.
   * - E-5
     - The charge time is the delay of five inverters, 2.40 ns at
       ff_cold to 5.12 ns at ss_hot, and at ss_hot, sf_hot and ss_cold
       it outlasts a single low bit, so M16 and M17 overlap for up to
       0.76 ns and the least level at ss_hot is read with the strong
       bank still on.
     - high
     - Open. A pulse timed by a bias current into a capacitor, or a
       shorter chain with a larger pulsed sink, as DR-17 suggests. After
       extraction the symmetric chain took about 8.5 ns at tt and missed
       whole pulses. Step 23 puts the chain devices that re-arm it at the
       least length, so one high bit re-arms it (swing study, section
       8.7).
     - The pulse width against the next data edge, printed at the nine
       corners, not built yet.
   * - E-6
     - The margins at the corners that bound the band (3 mV to 12 mV)
       are smaller than the mismatch spread: fixed-seed samples at
       fs_hot reach 0.661 V and 0.672 V.
     - high
     - Open. Five of ten samples at ss_hot and four of ten at fs_hot
       miss (swing study, section 8.4). A target that does not follow
       VDD is the first candidate for margin.
     - The ``budget.py`` runs on the corner decks with mismatch and the
       seeds 101 to 110.
   * - E-7
     - The link misses the power row at tt: 124.38 uW against 162.03 uW,
       a saving of 23.2 %, with 32.9 uW in the logic.
     - high
     - Open. Step 16 draws 125.83 uW (22.4 %). Every gate of the pulse
       path is counted in the power budget (swing study, section 8.5).
       After layout, step 25 draws 181.86 uW at tt, a saving of -12.2 %
       (section 8.7).
     - ``benches/study/power.py`` at tt, ff_hot and ss_cold, then the
       power bench.
   * - E-8
     - With the pad low the strong followers conduct at a gate and
       source voltage of zero, so the off M16 leaks through them into
       M17: 16.08 uA at ff_hot against 11.15 uA with the pad high.
     - medium
     - Open. The leak path must be broken in the pad-low state as well.
     - ``make static`` at ff_hot.
   * - E-9
     - ``vb`` settles from above after the power-up at the hot corners,
       so the pad is 0.695 V at ff_hot 1.5 us after the start and
       reaches the band only towards 2 us.
     - medium
     - Open. ``vb`` must approach its level from below, for example by a
       clamped or slew-limited OTA start, before the window can take a
       long high input.
     - The window study of the link bench at the hot corners.
   * - E-10
     - The link bench holds neither the long high input of DR-18 nor a
       toggle phase, so E-1 and E-2 show only in review decks.
     - medium
     - The link bench starts from the operating point with the input
       high, the state after an input held high without limit, so the
       swing rows judge the first high run after it at every corner and
       sample (swing study, section 5.3). The long-run bench toggles the
       input for 50 periods of 100 MHz after the power-up and judges every
       settled high level against the band (section 5.4). Both run on
       attempt 7, the cell on main. E-1 and E-2 concern attempt 8, which
       is not in the cells, so neither bench has run on it yet.
     - ``tests/test_swing.py`` and the sign-off's link decks with
       ``make standin`` for the long high input, ``make longrun`` and
       ``tests/test_longrun.py`` for the toggle.
   * - E-11
     - No failing case on schematic. ``xcc`` has its body on ``g16`` and
       needs a well of its own, wiring on ``vg`` draws more charge from
       ``vb``, and the divider's ``res_xhigh_po`` is not named in the
       architecture's device table.
     - low
     - Open. The device check passes the filled netlist of attempt 8 with
       none of 96 transistors outside the set. The study layout gives
       ``xcc`` a well of its own, passes drc, lvs and pex, and carries
       8 fF to 13 fF of wiring on each chain node and 48 fF to 52 fF on
       ``vg`` in steps 23 and 25 (swing study, section 8.7). The divider question is not answered.
     - ``make devices`` and the extracted link at the cold corners.

7 Review of the operating-point bench and the long-run bench
============================================================

The review of the plan for the link bench from its operating points, the
long-run bench and the layout practice raised findings DR-22 to DR-26.
DR-25 concerns the layout of the level-down shifter, which is redrawn by the
layout practice (swing study, section 10). Every finding is answered in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-22
     - Once the link bench starts from its operating points, no row
       judges the held level or the power-up, and the bit-error row
       counts from a power-up that no bench simulates.
     - high
     - The held level of the input-low operating point is printed as
       ``held_v`` and counted in ``swing_min_v`` and ``swing_max_v`` at
       every corner and sample. The long-run bench judges the held level
       after the ramp, the entry into the band and the toggled levels
       (swing study, sections 5.3 and 5.4). The bit-error row has no bench
       yet, and its counting from the first bit after the operating point
       is left to the checker of the level-up work.
     - ``tests/test_swing.py`` (held level just inside and outside each
       limit, the held level as least and as greatest in both orders, a
       missing, garbled or non-converged held file), ``make standin``,
       ``make longrun`` and ``tests/test_longrun.py``.
   * - DR-23
     - The operating-point start was shown only on the always-on
       follower, and a sample whose bias stays off after a ramp passes
       because the gmin-stepped operating point lands in the on state.
     - high
     - The long-run bench fails when the bond node never enters the band
       during the hold or when the held level differs from the input-low
       operating point of the same deck by more than 5 mV, and the cold
       corners run a 10 us ramp as well. At the nine corners and both long
       ramps of attempt 7 the two agree within 0.01 mV (swing study,
       section 5.4). ``make crossings`` runs the bench at the crossings
       and in the 40 samples. The comparison with the window is to be
       repeated on each new level-down topology.
     - ``make longrun`` in ``make check``, ``tests/test_longrun.py``
       (difference just inside and past 5 mV in both signs, a pad that
       never enters the band, a non-converged operating point) and
       ``tests/test_crossings_longrun.py``.
   * - DR-24
     - The CI budget needed a factor of 4.4 from about 4 hours on
       2 cores, and the speed-up of the operating-point start had been
       measured on the stand-in cards only.
     - high
     - The run time on the sign-off's own cards was measured first: 11 to
       14 times faster per deck (swing study, section 5.3). ``make check``
       prints the time of every phase, and the 2-core clean-clone run of
       commit 4a1de2f took 646 s, with the long-run bench the largest
       phase, and that of commit a823c8c 2356 s, with two sample decks
       whose second operating point ends only by the transient operating
       point on the sign-off's cards the largest part. Commit f586cf6
       took 3387 s, 92 s over the 55 minutes, with one such deck of
       2456 s (swing study, section 9).
     - The timed run of ``.ci/run`` on 2 cores in the swing study,
       section 9, and the phase lines of ``make check``.
   * - DR-25
     - A native dummy tied the usual way on the pad's diffusion conducts
       tens of microamperes at a gate voltage of zero.
     - high
     - Every native dummy of the follower bank and of the replica island
       has its gate, source and drain tied to the net it abuts (``out``,
       ``rh`` or ``rs``), and every dummy of the banks and the amplifier is
       in the schematic, so LVS matches it. The static current of the
       extracted link equals that of the schematic within 0.09 uA at tt
       and within 0.8 uA (2.6 %) at ff_hot with the bond node high, and
       lies within 0.1 uA of the layout before the dummies at tt (swing
       study, section 10.5).
     - LVS in ``make signoff``, ``make static`` beside
       ``benches/static.py`` on the schematic link, and the per-net wiring
       report of ``make wiring``, which lists ``out``, ``rh`` and ``rs``.
   * - DR-26
     - A second operating point taken after a reset or an alterparam can
       draw new mismatch parameters, so ``held_v`` and the pattern come
       from two parts.
     - medium
     - The held level is taken by ``alter`` of the input source and an
       ``op`` in the same parse as the transient. In sample 13 a third
       analysis of the same deck, a transient with the input low for
       6 us, ends within 0.001 mV of the held level, and an operating
       point after it repeats the held level (swing study, section 5.3).
     - The scratch deck of sample 13 in the swing study, section 5.3, and
       ``tests/test_standin.py`` (the held level of the bench against a DC
       solution of the divider, and two samples that differ and repeat).

8 Findings from runs in traffic
===============================

Runs of the extracted link under sustained data and a reading of the
documents raised the findings of the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 34 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T-1
     - At ss_hot a lone 5 ns low bit left the bond node at 0.15 V.
     - high
     - M17 three times as wide, 8.4 um.
     - The ``swing_edge_min`` rows and ``make standin``.
   * - T-2
     - Pending rows said "not measured" of rows that the receiver study
       measured as missing, and the README claimed half the supply charge.
     - low
     - Rows and README now state the misses and the pad charge.
     - The pending list printed by ``.ci/run``.
   * - T-3
     - Power figures read as settled and for the whole link; the script
       averages ten periods after a low hold, without the receiver.
     - medium
     - The pending row and swing study section 10.3 say so.
     - The pending list printed by ``.ci/run``.
