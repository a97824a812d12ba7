=========================
Level-down shifter swing
=========================

1 Design
========

``lsdown`` drives the bond node through a header switch M16 and sixteen
native follower units. While the input is low, M16 connects the drains of
the followers to VDD, and the bond node rises until the current density of
the followers equals that of a replica unit. A symmetrical OTA sets the common
follower gate ``vb`` so that the replica source sits at a ``res_xhigh_po``
divider tap at 0.515 of VDD. Sixteen sink units hold the bond node at the
same current density as the one sink unit of the replica, so the bond node
stops at the tap with no comparator ending a pulse. On a rising
input M16 turns off first, and M17 then discharges the bond node. At ss_hot,
the slowest corner for the discharge, the bond node is at 8.3 mV at the end
of a lone low bit of 5 ns, and at the other corners it is under 5 mV. The
least swing of an edge (``swing_edge_min_v``, the level at the end of a bit
less that at the end of the bit before) is then 0.5616 V at ss_hot, where
the least high level is 0.5647 V. These figures come from ``make standin``
on commit 7b6236d, the extracted link with the stand-in cards.

The blocks of the cell are listed in the following table. Sizes come from the
``[lsdown]`` table of the design sizes.

======================  ===========================================================
Block                   Devices and function
======================  ===========================================================
Non-overlapped drive    a NOR and a NAND of the input with the other gate, so
                        that M16 turns on only after M17 is off and M17 only
                        after M16 is off, each with an inverter to its gate;
                        every device at L = 0.35 um
M16                     ``pfet_01v8_lvt`` header, W = 14 um, L = 0.35 um
Followers               16 units of ``nfet_03v3_nvt``, W = 4 um, L = 0.5 um,
                        drains on M16, sources on the bond node
M17                     ``nfet_01v8_lvt``, W = 8.4 um in four fingers of
                        2.1 um, L = 0.35 um
Pad sink                16 units of ``nfet_01v8_lvt``, W = 1.45 um, L = 2 um,
                        on the bias ``vbn``
Replica                 a header of a sixteenth of M16, always on, one follower
                        unit and one sink unit
Target divider          48 ``res_xhigh_po_0p35`` in series, tap at 0.515 of
                        VDD, with a MOS capacitor on the tap
OTA                     NMOS pair of W = 4 um, L = 1 um, diode loads, output
                        mirrors of gain 2, output on ``vb`` with a 2.5 pF PMOS
                        capacitor to VDD
Bias                    weak-inversion beta multiplier (K = 8, eight
                        ``res_high_po_0p35`` in series), a
                        start-up that pulls ``vbp`` down while ``vbn`` is low,
                        and a clamp that holds ``vb`` low until the bias runs
======================  ===========================================================

The native follower was chosen because a follower gate of an lvt device would
need about 1.12 V at ss_cold, which leaves no headroom at VDD = 1.14 V. The
native units need ``vb`` between 0.16 V and 0.50 V over the nine corners. The
kit's ``nfet_03v3_nvt`` models are binned for L = 0.5, 0.6 and 0.8 um only.

The header sits on the drain side because an NMOS switch between the
followers and the bond node would need a gate above VDD. With the gate at VDD,
a scratch variant with such a switch held the bond node at 0.475 V at
ss_cold, where the switch itself becomes a follower. A native switch cannot be
turned off with its gate at VSS.

2 First design and its study
============================

The first design charged the bond node through a PMOS M16 for a pulse started
by an AND gate and a buffer chain and ended by a PMOS-input comparator on the
bond node against a divider tap at 0.32 of VDD. A resistive hold divider held
the node at 0.495 of VDD while the input was low. The study of that design
(threshold sweep, replica timing against direct comparison, M16 candidates
and power-up) was run with ``benches/study/study.sh`` and its decks on the
design of commit 5589d4a. Its results stand in the history of this report. The
threshold element shifted by -80 mV to +172 mV over the nine corners, and the
replica-timed variant spread its greatest level over 173 mV against 113 mV for
the direct comparison. These decks probe nodes of the first design and do not
run on the present one, so they have left the tree. Commit 5589d4a holds them
together with the design they probe.

2.1 Swing budget of the first design
------------------------------------

The terms that set the level of the first design are listed in the following
table, on schematic with the stand-in diode cards, from
``python3 benches/study/budget.py`` at commit 50ae36f (the corner headers of
the sign-off's own decks, the link bench with two more waves). The trip is
the time from the falling input to the bond node crossing the tap, the loop
is the time from that crossing to the M16 gate passing VDD/2, and the
overshoot is the peak above the tap.

==========  ========  =========  ============  ========  =========  ==========  ==========
Corner      Held (V)  Least (V)  Greatest (V)  Tap (V)   Trip (ns)  Loop (ns)   Over (mV)
==========  ========  =========  ============  ========  =========  ==========  ==========
tt          0.587     0.587      0.628         0.403     2.10       0.75        238
ss_cold     0.553     0.553      0.577         0.383     3.03       1.14        196
ss_hot      0.559     0.559      0.594         0.382     2.92       1.06        216
ff_cold     0.616     0.616      0.669         0.428     1.45       0.52        275
ff_hot      0.621     0.621      0.688         0.422     1.75       0.67        297
sf_cold     0.547     0.547      0.590         0.383     2.90       1.27        212
sf_hot      0.555     0.555      0.589         0.382     2.63       0.94        213
fs_cold     0.619     0.619      0.680         0.424     1.62       0.60        281
fs_hot      0.627     0.627      0.700         0.422     2.03       0.83        297
==========  ========  =========  ============  ========  =========  ==========  ==========

The budget of the greatest level against the band is given in the following
table. The supply term is the part that follows VDD, the overshoot term the
spread of the overshoot at one supply, and the mismatch term the spread of
the greatest level over the 40 samples of the stand-in run of the sign-off of
commit 50ae36f on the extracted link.

=================================================  ===============  ==========================================
Term                                               Spread (mV)      Source
=================================================  ===============  ==========================================
Supply, tap 0.336 V/V, overshoot 0.68 V/V          +-61             rows tt, ss and ff of the table above
Overshoot over process and temperature             +-11             same supply, table above
Settling within one bit                            2 to 33          peak minus settled level
Hold and droop over the longest run                -30 to -95       ``droop_mv``, first stand-in run
Mismatch at tt, extracted                          +-21             0.664 V to 0.707 V, stand-in
Sum against the band of +-60                       about +-105      
=================================================  ===============  ==========================================

The level is the tap plus an overshoot of 200 mV to 300 mV. The overshoot is
the slew of the bond node times the loop delay, and the loop was held back by
the comparator, whose output needs 0.2 ns to 0.4 ns after the crossing, and
by the pull-down of the last buffer input, which fought the PMOS of the
second buffer for another 0.4 ns. The product of slew and delay stays near
250 mV over process, so the overshoot follows the supply together with the
tap, and the level moves by about 1 V per volt of VDD.

2.2 Power budget of the first design
------------------------------------

The supply power at tt under a 100 MHz square wave, split by the devices that
connect to VDD, is listed in the following table, from
``python3 benches/study/power.py`` with one ``--group`` per row on the
schematic of commit 50ae36f and the schematic pad. The three-stage tapered
inverter driver draws 121.4 uW on the same pad.

==============================  ============
Part                            Power (uW)
==============================  ============
M16, pad charge                 46.3
Comparator tail                 27.6
First two buffers               39.7
Hold divider                    20.1
Reference divider               16.5
Logic, last buffer, M17 drive   16.5
Total                           166.8
==============================  ============

The saving is -37 %. The buffer figure holds the crowbar current of the
fight named above, and the two dividers draw 37 uA between them. With the
extracted pad the same schematic draws 181.7 uW against 162.0 uW for the
tapered driver, a saving of -12 %.

3 Attempts
==========

Attempts 1 to 4 were run on schematic at the nine corners with
``benches/study/budget.py`` and the stand-in diode cards, and their power at
tt with ``benches/study/power.py`` on the schematic pad. Attempts 4 and 6 were
laid out, so the extracted and sign-off figures that the swing closure asks
for exist for those two. The rows of attempts 6 and 7 give their extracted
figures. The patches of attempts 1 to 3 against commit 50ae36f are kept in
``doc/study/attempts/``. Attempt 7 is the kept design. Attempt 6 used
``nfet_01v8_lvt`` at L = 0.15 um, under the least length of the
specification's device set, so its figures are void, and they are kept here
only as the record of that attempt.

========  =============================  ==================================================  =========  ============  ============
Attempt   Term                           Change                                              Least (V)  Greatest (V)  Saving (%)
========  =============================  ==================================================  =========  ============  ============
1         loop delay                     comparator output taken from the pad side, M16      0.547      0.760         -25.5
                                         ended by a NAND of the last buffer input and that
                                         output
2         loop delay and crowbar         second buffer turned into a NOR of its input and    0.453      0.688         -12.6
                                         the comparator output, latch set during the pulse
2b        hold and static current        attempt 2 with both dividers at one eighth of       0.417      0.706         +4.3
                                         their current
3         overshoot                      strong and weak part of M16, the strong part        0.313      0.834         not run
                                         ended by a skewed pad detector at about 0.45 V
4         overshoot, hold, supply        replica-biased native follower, section 1           0.569      0.652         +20.5
6         power: drive logic, static     attempt 4 with the drive NMOS at L = 0.15 um, a     0.544      0.651         +25.8
          current, pad sink              NAND pull-up of 2 um, the divider in
                                         ``res_xhigh_po``, every resistor split in two,
                                         the drive devices of the two rows one above the
                                         other, and pad sink units of 1.45 um
7         device set                     attempt 6 with every drive device and M17 at        0.543      0.651         +22.6
                                         L = 0.35 um and their widths chosen again
                                         (section 4.5)
========  =============================  ==================================================  =========  ============  ============

Attempt 5, on the two review cases of the follower design, is described in
section 7. Attempts 6 and 7 were made on the extracted link with the
stand-in cards, and their steps are described in sections 4.4 and 4.5.

Attempt 1 made the loop slower (1.09 ns at tt against 0.75 ns), because the
comparator output now drove the NAND devices. Attempt 2 removed the fight but
not the comparator delay (loop 0.77 ns at tt), and at fs_hot the comparator
output rose for a moment when its tail turned on, which ended the pulse at
0.46 V. Attempt 3 failed because a detector with a low threshold is slow at
that threshold: its output fell only when the bond node had passed 0.75 V at
tt. A comparator fast enough to hold the overshoot to 80 mV needs about
2 mS of transconductance on 15 fF, some 200 uA per side during the pulse,
which is more than the whole power row allows. This is why the kept design
ends the charge with a follower rather than with a faster comparator.

4 Kept design
=============

4.1 Swing at the nine corners
-----------------------------

The swing of attempt 7 on schematic and on the extracted link is listed in
the following table, both with the stand-in diode cards, at commit 1872773.
The schematic figures come from ``python3 benches/study/budget.py --cells``
on the filled schematics of ``link``, ``lsdown`` and ``sigpad`` (the
netlists of ``make netlists`` joined in one file), with the corner headers of
the sign-off's link decks, and the extracted figures from the same script on
the extracted ``link`` and ``sigpad`` with the probes
``xdut.xdrv_tgt,xdut.xdrv_g16``. The reruns of the sign-off's own decks of
the extracted link in section 4.2 give the same levels to the millivolt.

==========  ========================  ========================
Corner      Schematic (V)             Extracted (V)
==========  ========================  ========================
tt          0.605 to 0.618            0.597 to 0.618
ss_cold     0.580 to 0.600            0.567 to 0.598
ss_hot      0.565 to 0.590            0.543 to 0.586
ff_cold     0.617 to 0.651            0.638 to 0.651
ff_hot      0.634 to 0.652            0.627 to 0.650
sf_cold     0.583 to 0.599            0.571 to 0.599
sf_hot      0.571 to 0.593            0.556 to 0.592
fs_cold     0.609 to 0.648            0.606 to 0.645
fs_hot      0.631 to 0.651            0.620 to 0.648
==========  ========================  ========================

The held level stands 2 mV below to 8 mV above the tap at the nine corners on
the extracted link (the same run), most at sf_hot.
The least level comes from the first bits of a run. After M16 has charged the
bond node, the followers approach their final level in weak inversion with a
time constant of C nVt / I, which is about 3.5 ns at ss_hot, so the level
creeps up over a run, by 43 mV there. A larger sink current shortens
this, and section 4.4 gives its cost.

4.2 Sign-off and stand-in
-------------------------

The sign-off judges the swing rows on its own diode cards, whose
``diodecard`` row holds 0.361 V for a 0.600 V divider at tt, so it cannot
judge them, and ``make standin`` reruns its decks with the two clamp cards
scaled. The figures of attempt 7 come from a run of ``.ci/run`` on a clean
clone of commit 1cc2990 (the design of commit 1872773) on 6 cores
(``taskset -c 2-7``) with an empty HOME. Its sign-off (``signoff run
signoff/link.toml``, 4842 s in the specification rows and 748 s in the fault
run, with two to four other ngspice runs on the machine) gives on its own
cards a least level of 0.528 V at ss_hot and a greatest level of 0.753 V at
fs_hot, and 8 of its 40 mismatch samples stop with a time step too small.
The stand-in that follows it (973 s on 6 workers) reran all 49 decks. Its
figures at the nine corners are listed in the following table. The window
study of section 5.1 gives the same figures at its full window, on the decks
of ``signoff sim signoff/link.toml link --samples 0``.

==========  ============  =========  ============  ==========
Corner      Power-up (V)  Least (V)  Greatest (V)  Droop (mV)
==========  ============  =========  ============  ==========
tt          0.616         0.597      0.618         18.0
ss_cold     0.586         0.567      0.598         23.5
ss_hot      0.586         0.543      0.586         38.8
ff_cold     0.649         0.638      0.651         10.7
ff_hot      0.650         0.627      0.650         19.0
sf_cold     0.587         0.571      0.599         20.9
sf_hot      0.592         0.556      0.592         30.1
fs_cold     0.645         0.606      0.645         16.1
fs_hot      0.648         0.620      0.648         23.9
==========  ============  =========  ============  ==========

The least level is 0.5428 V at ss_hot and the greatest 0.6511 V at ff_cold.
Over the 40 mismatch samples at tt the least level is 0.5772 V (sample 24)
and the greatest 0.6399 V (sample 13). The margins as a share of the 120 mV
band, as the stand-in prints them, are given in the following table.

======================================  ============  ===============
Rows                                    Least level   Greatest level
======================================  ============  ===============
swing_min, swing_max (nine corners)     +2.4 %        +7.4 %
swing_min_mismatch, swing_max_mismatch  +31.0 %       +16.8 %
======================================  ============  ===============

The swing rows hold by the stand-in at the nine corners and in the 40
samples. The corner rows keep 3 mV and 9 mV, short of the 20 mV that the
swing closure aims at, and attempt 6 held 0.544 V at ss_hot. The sign-off
cannot judge them on its own cards, so they stay on the pending list with
``tool:`` rows.

The planted fault gives the inverter that drives the gate of M16 an NMOS of
0.42 um instead of 4 um, the narrowest that the kit allows. The sign-off
reports that ``spec:swing_min`` fails without the fault on its own cards, so
its fault row stays pending, and ``make standin`` reruns the sign-off's nine
corner decks of the fault with the stand-in cards (``benches/standin.py
--fault enable_inverter``), which fails unless the least level falls below
the band. In the same run it gives 0.5116 V at ss_hot (208 s on 6 workers)
and catches the fault.

The link bench integrates with Gear's method. Under the stand-in cards it
moved the levels of attempt 4 by under 0.3 mV against the trapezoidal rule.
Neither the sign-off's figures on its own cards nor its stopped runs say
anything about the design.

4.3 Power at tt
---------------

The power of attempt 7 at tt under a 100 MHz square wave, from
``python3 benches/study/power.py`` on the extracted ``link`` and ``sigpad``
of commit 1872773 (the two netlists of ``signoff extract`` joined in one
file) with the corner header of the sign-off's tt deck and the stand-in
cards, is 125.35 uW against 162.03 uW for the tapered driver on the
extracted pad. The saving is 22.6 %, short of the 25 % that the
specification asks, by 2.4 %, or 3.9 uW. The power row stays on the
pending list with this figure.

The same script on the extracted ``link`` and ``sigpad`` of commit b84cca4
(attempt 7, the same cell), with the corner headers of the schematic decks
of section 8, gives the savings of the following table. The tt figure
repeats the one above to the hundredth of a microwatt.

==========  ==========  ===============  ==========
Corner      Link (uW)   Reference (uW)   Saving (%)
==========  ==========  ===============  ==========
tt          125.35      162.03           22.6
ff_hot      147.58      178.69           17.4
ss_cold     109.48      153.29           28.6
==========  ==========  ===============  ==========

The saving misses the specification's 25 % at tt and ff_hot. These runs
have no supply groups, so the parts that draw more at ff_hot were not
measured.

Attempt 6 drew 120.2 uW (25.8 %) with its drive NMOS and M17 at
L = 0.15 um. At L = 0.35 um the same drive strength needs about 2.3 times
the width, and the widths of attempt 7 add about 4 um² of gate area in the
drive and in M17 against attempt 6. By hand, 4 um² at about 10 fF/um²
(gate and overlap), switched from 1.2 V at 100 MHz, draws
4e-12 m² x 10 fF/um² x 1.44 V² x 100 MHz, about 5.7 uW, against the 5.2 uW
that attempt 7 draws more than attempt 6 in the two runs. The split of
attempt 6 by part follows, from the same script with one ``--group`` per row
on the schematic link with the extracted ``lsdown`` and ``sigpad``. It was
not run again for attempt 7, and its figures are those of attempt 6.

================================================  ============
Part                                              Power (uW)
================================================  ============
Whole extracted link                              120.2
Header, pad charge and the pad sink               97.9
Non-overlapped drive and the gates of M16, M17    16.4
OTA                                               2.1
Bias and start-up                                 1.9
Replica                                           1.2
Divider                                           0.3
================================================  ============

For attempt 6, the ideal charge of the extracted bond node (1.09 pF, 0.62 V,
from 1.2 V at 100 MHz) is 81 uW, and the pad sink of 15.8 uA at tt draws 9.5
uW while the bond node is high, which leaves about 7 uW of the header row for
the drain node of the followers, charged to VDD and emptied into the bond node
on every bit. A hand figure of the divider (48 resistors of 2000 ohm per
square, 2057 squares, 1.2 V) is 0.35 uW against the 0.27 uW simulated. The
hand figure leaves out the heads of the resistors. The static current with the
input high is 4.6 uA at tt, against 6.2 uA with the divider in ``res_high_po``
(DC operating points of the extracted link, from a scratch deck that is not
kept in the project). The power row stays on the pending list until the power
bench and the full-swing reference exist, and the saving keeps only 0.8 % of
margin.

4.4 Steps of attempt 6
----------------------

Attempt 6 was made step by step on the extracted link. Its drive NMOS and M17
lie outside the specification's device set from the third step on, so its
figures are a record of that attempt only. Each step below was built with
``make netlists layout`` and ``signoff extract signoff/link.toml lsdown sigpad
link`` in a copy of the project, and measured with ``python3
benches/study/power.py`` at tt and ``python3 benches/study/budget.py`` at the
nine corners, both with the stand-in cards. A slower discharge of the bond
node lowers the measured power without saving anything, because the node then
swings less, so a step was kept only if the level at the end of a low bit
stayed at or under that of attempt 4 (0.069 V at tt, 0.303 V at ss_hot). The
steps are listed in the following table. A kept step is given with its
absolute figures or against the kept step before it, a step not kept against
the kept step before it unless the row says otherwise.

==============================================================  ===========  =========  ===================  ======
Step                                                            Power (uW)   Least (V)  Low level at ss_hot  Kept
==============================================================  ===========  =========  ===================  ======
attempt 4 as it stood                                           132.5        0.543      0.303                yes
every resistor split in two, cell 58 um to 41 um high           130.8        0.544      not measured         yes
drive NMOS at L = 0.15 um and half their width, M17 1.5 um      127.8        0.546      0.239                yes
M16 of 10 um instead of 14 um (against attempt 4)               -1.8         -11 mV     not measured         no
follower units of 2 um instead of 4 um                          -2.5         -15 mV     not measured         no
M16 as five ``pfet_01v8`` units of L = 0.15 um                  -1.1         0.396 at   0.234                no
                                                                             ss_cold
4 pF on ``vbn`` (an ideal capacitor, as a probe)                +3.3         0.365 at   not measured         no
                                                                             ss_cold
pad sink units of W = 0.42 um, L = 0.5 um                       -6.7         -30 mV     0.366                no
pad sink units of 1.55 um instead of 1.75 um                    -2.4         -2 mV      0.244                yes
divider in ``res_xhigh_po``, 0.29 uA instead of 1.8 uA          -2.2         -5 mV      0.240                yes
NAND pull-up of 2 um                                            +0.2         +4 mV      0.249                yes
NAND and NOR pull-downs of 0.42 um                              -0.8         0 mV       0.284                yes
buffer pull-up of 1.5 um and driver pull-up of 1.2 um           -1.7         +1 mV      0.320                no
pad sink units of 1.45 um instead of 1.55 um                    -1.3         -2 mV      0.287                yes
half-size replica unit                                          -2.5         -4 mV      0.323                no
drive devices of the two rows one above the other               -1.2         +3 mV      0.249                yes
==============================================================  ===========  =========  ===================  ======

The svt header failed because ``pfet_01v8`` at L = 0.15 um carries as much
current per unit of gate capacitance as ``pfet_01v8_lvt`` at L = 0.35 um at
ss_hot, but only half as much at ss_cold (an operating point of one device
of each at full gate drive, from a scratch deck that is not kept in the
project), and at ss_cold the bond node then rose only to
0.40 V within a bit. Short sink units lost 30 mV of least level, and the
half-size replica moved the held level down by up to 4 mV; neither cause was
probed. The divider in ``res_xhigh_po`` moved the held level at the hot
corners 2 mV to 6 mV closer to the tap.

4.5 Steps of attempt 7
----------------------

Attempt 6 used ``nfet_01v8_lvt`` at L = 0.15 um in the drive and in M17,
under the 0.35 um of the specification's device set. Attempt 7 moved every
one of those devices to L = 0.35 um (``logic_ln`` of the design sizes) and
chose their widths again, keeping M16, the followers, the sink and the
connections of attempt 6. The widths are listed in the following table.

===========================  ===================  ===================
Device                       Attempt 6 W (um)     Attempt 7 W (um)
===========================  ===================  ===================
NOR pull-up, pull-down       2.0, 0.42 at 0.15    3.0, 1.0
NAND pull-up, pull-down      2.0, 0.42 at 0.15    2.0, 0.84
Buffer pull-down             2.0 at 0.15          4.0
Driver pull-down             1.0 at 0.15          1.5
M17                          1.5 at 0.15          2.8
===========================  ===================  ===================

The first candidate kept the widths of attempt 6 and changed the lengths
only. It was built with ``make netlists layout`` and ``signoff extract
signoff/link.toml lsdown sigpad link`` in a copy of the project (not
checked for DRC or LVS) and measured with the same scripts as section 4.1,
``benches/study/budget.py`` at the nine corners and ``benches/study/power.py``
at tt, with the stand-in cards and the decks of commit 1872773. Its figures
beside those of attempt 7 are given in the following table. The low level
is the greatest level at the end of a low bit, from ``benches/swing.py`` on
the waves of the budget runs, and for attempt 7 from the full window of
section 5.1.

===============================  =================  ============
Figure                           Lengths only       Attempt 7
===============================  =================  ============
Least level, ss_hot (V)          0.5395             0.543
Least level, sf_hot (V)          0.554              0.556
Greatest level, ff_cold (V)      0.651              0.651
Low level, tt (V)                0.245              0.049
Low level, ss_hot (V)            0.450              0.214
Power at tt (uW)                 97.3               125.35
===============================  =================  ============

The candidate's least level at ss_hot lies under the band's 0.540 V. It
draws 28 uW less, but only because its M17 no longer empties
the bond node within a bit: the low level stays at 0.245 V at tt and
0.450 V at ss_hot, against 0.069 V and 0.303 V for attempt 4, which section
4.4 takes as the bound for a kept step. Its power is therefore not a saving.
The widths of attempt 7 were then raised until the low level at ss_hot came
under that of attempt 6 (0.249 V), in six more candidates on the extracted
link with the same scripts. Their records were lost when the machine they
ran on was shut down, before they were written here, so only the kept sizes
and the first candidate are given, and the choice between them cannot be
shown from this report. The planted fault of section 4.2 was made again on
the new sizes.

5 Power-up and a held low input
===============================

Until commit 49c7997 the link bench ramped VDD from 0 to the corner's supply
in 1 us with the input low and kept the input low until 2 us, and then sent
32 bits of 5 ns, so the power-up took 2 us of the 2.16 us of every run. This
section describes the attempt 7 power-up in that window. Section 5.2 gives
the present window. The bias starts once VDD
passes about 1.0 V, the clamp holds ``vb`` low until then, and the OTA then
raises ``vb`` at about 1 V/us. ``powerup_v`` lies 2 mV below to 8 mV above the
tap at the nine corners (section 4.1). The followers hold the bond node for as
long as the input stays low, against any leakage, because the OTA loop holds
the replica.

5.1 A shorter power-up window
-----------------------------

The power-up window of the link bench is to be shortened if ``make check``
on 2 cores passes 55 minutes (review finding DR-20). The window was shortened in a study,
``python3 benches/study/window.py --windows 1:2,0.4:0.8,0.2:0.5,0.1:0.3``,
which reruns the sign-off's link decks of commit 1872773 (extracted link) with
the supply ramp and the start of the data rewritten to each window (ramp :
start, in us) and the stand-in cards, and measures the levels with
``benches/swing.py``. The levels and the move against the full window are
listed in the following table. The move is the largest change of the four
levels (held, least, greatest and the greatest low level).

==========  ==========  ========  =========  ============  ========  =========
Corner      Window      Held (V)  Least (V)  Greatest (V)  Low (V)   Move (mV)
==========  ==========  ========  =========  ============  ========  =========
tt          1 : 2       0.616     0.597      0.618         0.049     0
tt          0.4 : 0.8   0.617     0.585      0.617         0.049     12
tt          0.2 : 0.5   0.665     0.597      0.665         0.056     49
tt          0.1 : 0.3   0.732     0.636      0.732         0.066     116
ss_cold     1 : 2       0.586     0.567      0.598         0.092     0
ss_cold     0.4 : 0.8   0.534     0.520      0.564         0.079     52
ss_hot      1 : 2       0.586     0.543      0.586         0.214     0
ss_hot      0.4 : 0.8   0.711     0.606      0.711         0.290     125
ss_hot      0.2 : 0.5   0.786     0.664      0.786         0.341     200
ff_cold     1 : 2       0.649     0.638      0.651         0.003     0
ff_cold     0.4 : 0.8   0.620     0.612      0.630         0.003     29
ff_hot      1 : 2       0.650     0.627      0.650         0.052     0
ff_hot      0.4 : 0.8   0.869     0.757      0.869         0.086     218
sf_cold     1 : 2       0.587     0.571      0.599         0.027     0
sf_cold     0.4 : 0.8   0.547     0.533      0.571         0.024     40
sf_hot      1 : 2       0.592     0.556      0.592         0.112     0
sf_hot      0.4 : 0.8   0.784     0.671      0.784         0.184     191
fs_cold     1 : 2       0.645     0.606      0.645         0.017     0
fs_cold     0.4 : 0.8   0.602     0.565      0.612         0.014     44
fs_hot      1 : 2       0.648     0.620      0.648         0.126     0
fs_hot      0.4 : 0.8   0.819     0.714      0.819         0.186     172
==========  ==========  ========  =========  ============  ========  =========

The levels of the full window agree to the millivolt with the budget run on
the extracted link of section 4.1, a second simulation of the same decks by
another script. The rows of the two shortest windows at the other corners
move by 22 mV to 386 mV (ff_hot at 0.1 : 0.3) and are not listed here.
Already the window of 0.4 : 0.8 moves the levels by 12 mV to 218 mV: at the
hot corners the follower gate has not come down from the supply ramp when
the data start, and at the cold corners it has not yet risen.

Two longer windows were then run the same way,
``--windows 1:2,1:1.6,0.8:1.3`` at the nine corners. Their moves against the
full window are listed in the following table.

==========  ===============  ===============
Corner      1 : 1.6 (mV)     0.8 : 1.3 (mV)
==========  ===============  ===============
tt          10.5             12.6
ss_cold     11.3             23.1
ss_hot      19.0             55.2
ff_cold     9.1              17.0
ff_hot      18.3             79.4
sf_cold     9.6              20.2
sf_hot      45.6             105.1
fs_cold     13.0             24.6
fs_hot      15.4             63.9
==========  ===============  ===============

By hand, the bias starts when the 1 us ramp passes about 1.0 V, near 0.85 us,
and the OTA then slews ``vb`` by up to 0.5 V at about 1 V/us, which ends near
1.35 us. The runs show that the last approach of the follower gate is much
slower than the slew: with the data at 1.6 us the levels still lie 9 mV to
46 mV from those at 2 us, most at sf_hot. A window that cuts this measures a
power-up transient, not the swing, so the window of 1 us and 2 us was kept,
and no shorter window is allowed by the present design's power-up. The moves
between 1.6 us and 2 us also mean that the levels at 2 us may still be
settling by some millivolts at the hot corners; a longer window was not run.

The runs of the full window took 104 s to 145 s, and those of 0.4 : 0.8 42 s
to 72 s, each on one thread with the study's three workers and up to five
other ngspice runs on the machine's 8 cores, so a window of 0.4 : 0.8 would
have halved the run time of each link deck. The time of ``make check`` on
2 cores is given in section 9.

5.2 Window with a long high input
---------------------------------

The link bench now ramps VDD in 100 ns, holds the input low until 1.1 us,
holds it high from 1.1 us to 2 us, which holds the bond node low, and then
sends the 32 bits from a low first bit. ``powerup_v`` is sampled at the end
of the low hold, and the first high level after the long low run of the
bond node is judged at every corner and sample by the swing rows. The run
still ends at 2.16 us. ``benches/swing.py`` fails a waveform whose input is
not low at the power-up sample, not high through the window or not low on
the first data bit. The source's window is made of XSPICE digital
primitives in ``benches/prbs.sp``.

The 100 ns ramp was chosen by scratch runs of the link bench on the
sign-off's schematic corner decks with the stand-in cards: with the input
held low, the bond node at 1.1 us lies within 4 mV of its level at 2 us at
every corner, where a 0.5 us ramp left it up to 135 mV high at 1 us
(ff_hot). A window from 1.0 us read the power-up sample 1.5 mV to 2 mV away
from the one from 1.1 us and moved no other level by more than 0.1 mV (tt
and ss_cold, ``benches/study/window.py --windows 0.1:1.1:2,0.1:1:2``).
In the same scratch runs, paired on one core each, the new bench took 691 s
over the nine corners against 663 s for the old one, and the waveform file
grows from about 190 kB to about 780 kB. The runner of these scratch runs is
not kept in the repository.

``python3 benches/standin.py`` on the sign-off's extracted decks of attempt
7 with this bench, written by ``signoff sim signoff/link.toml link
--samples 40`` and stopped once they were written, gave the levels of the
following table in V.

==========  ==========  =========  ============  ========
Corner      Power-up    Least      Greatest      Low
==========  ==========  =========  ============  ========
tt          0.611       0.611      0.638         0.051
ss_cold     0.582       0.582      0.654         0.100
ss_hot      0.585       0.560      0.604         0.219
ff_cold     0.646       0.646      0.671         0.003
ff_hot      0.654       0.644      0.667         0.052
sf_cold     0.585       0.585      0.651         0.028
sf_hot      0.598       0.570      0.606         0.112
fs_cold     0.641       0.641      0.674         0.018
fs_hot      0.648       0.639      0.667         0.128
==========  ==========  =========  ============  ========

Attempt 7 misses ``swing_max`` at ff_cold, ff_hot, fs_cold and fs_hot, by up
to 14 mV, which is finding F-1 of the design review table (section 4) in
the sign-off bench. In a scratch run of the new bench on the schematic
decks with probes, after the long low run of the bond node ``hd`` has
fallen to VSS, and its recharge on the first pulse kicks ``vb`` upwards by
32 mV at tt and 57 mV at ss_cold, which the OTA does not restore within the
160 ns of data. The
low level at the end of a low bit reaches 0.219 V at ss_hot, against the
60 mV of the guide. In the 40 samples at tt the least level is 0.592 V
(tt_sample_24), the greatest 0.661 V (tt_sample_13), just above the band,
and the greatest low level 0.056 V. The 49 runs took 969 s on 6 workers.
The stand-in of the clean-clone CI run of commit d0dbe3c gave the same
least and greatest levels within 0.1 mV and caught the planted fault at
0.5299 V at ss_hot. In that run the sign-off's own clamp cards left ss_hot
unfinished at the sign-off's 30-minute time-out and stopped 7 of 40
samples.
The planted fault of ``tests/faults/enable_inverter.patch``, extracted and
run with this bench by ``benches/study/budget.py`` at ss_hot and sf_hot,
gave a least level of 0.530 V at ss_hot and 0.558 V at sf_hot, so the fault
is still caught with the long high input.

The ten mismatch decks each at ss_hot and fs_hot of section 8.4 (seeds 101
to 110), run the same way by ``benches/study/budget.py`` on the extracted
attempt 7 with this bench, give a least level of 0.542 V at ss_hot, with no
sample under the band, and a greatest level of 0.679 V at fs_hot, with seven
of the ten samples above 0.660 V.

5.3 Link bench from its operating points
----------------------------------------

The link bench now starts from a DC operating point with VDD at the
corner's value and the input high, which is the state after an input held
high without limit, the worst case of the long high input of section 5.2.
The 32 bits follow from a low first bit at 20 ns, and the transient ends at
185 ns. After the transient the input source is set to zero by ``alter`` and
a second operating point gives the held level with the input low, which the
deck writes with the name of its plot. Both analyses come from one parse of
the deck, so a mismatch sample keeps its draw (review finding DR-26).
``benches/swing.py`` prints the held level as ``held_v`` and counts it in
``swing_min_v`` and ``swing_max_v`` as it counted the power-up sample. It
fails when the held level is missing, garbled or taken from a plot that is
not an operating point, when the input is not high at the operating point
or has an edge before 20 ns, and when the first data bit is not low. The
power-up and sustained toggling are judged by the long-run bench of
section 5.4.

The new bench was compared with the window bench of commit baceb87 on the
extracted link of that commit's cells with the stand-in cards, at the four
corners of the following table. Both decks of each corner were made from
the sign-off's corner header of ``signoff sim signoff/link.toml link
--samples 40`` with the stand-in diode file of ``benches/study/budget.py``,
the extracted link and the bench of each commit, and each was measured by
its own ``benches/swing.py``. The runner of these scratch runs is not kept
in the repository. The table gives each level of the window bench, then
that of the new bench, in mV. The held level of the window bench is its
power-up sample at 1.1 us.

==========  ===============  ===============  ===============  ==============  ===============
Corner      Held             Least            Greatest         Low             First high run
==========  ===============  ===============  ===============  ==============  ===============
tt          611.10, 619.44   611.10, 619.44   637.92, 638.00   50.77, 50.79    628.60, 628.95
ss_hot      585.26, 589.81   560.47, 562.08   604.12, 604.89   218.73, 219.22  583.70, 585.32
ff_hot      653.61, 651.71   643.76, 643.98   667.34, 667.41   52.11, 52.11    652.97, 653.18
fs_cold     640.61, 647.17   640.61, 647.17   673.72, 673.62   17.75, 17.75    670.97, 670.86
==========  ===============  ===============  ===============  ==============  ===============

Every level of the data bits agrees within 1.61 mV. The greatest level of
the first high run after the long high input (bits 0 and 1 at every corner)
comes out 0.11 mV lower to 1.61 mV higher on the new bench, inside the
2 mV that the comparison allows. The held level moves by -1.90 mV to
+8.34 mV, because the power-up sample at 1.1 us had not settled. At tt and
fs_cold this moves the least level by the same amount, since the held level
is the least level there. The droop agrees within 0.1 mV.

For finding DR-26 the new bench of sample 13 (``.param MC_MM_SWITCH=1``,
``.option seed=13``) was extended in a scratch deck by a second input source
in series, switched by ``alter`` after the held operating point, and a third
analysis in the same parse: a transient from the input-high operating point
with the input low from 20 ns to 6.02 us. The pad at 6.02 us is 641.2742 mV
and the held level 641.2742 mV, within 0.001 mV, and the pad at 5.02 us
equals that at 6.02 us. A further operating point after that transient gives
the same held level, so no analysis drew new mismatch parameters, and the
level differs from the 619.44 mV of tt, so the draw is active.

The run time on the sign-off's own diode cards was measured on the
sign-off's decks of tt and of sample 1 of the same ``signoff sim`` run,
with the sign-off's ``.spiceinit``, and on the same decks with the window
bench in place of the new one, the four runs started together on an
otherwise idle machine with one thread each. The window bench took 67.7 s
(tt) and 57.4 s (sample 1), the new bench 4.8 s and 5.1 s, so the new bench
is 11 to 14 times faster on these cards. On the stand-in cards the four
corners above took 24.6 s to 32.8 s with the window bench and 3.3 s to 4.5 s
with the new bench, three runs at a time. On the sign-off's cards the
window bench's power-up sample was 812 mV at tt and 908 mV in sample 1, and
the new bench's held level is 597.9 mV and 594.9 mV, against 619.4 mV at tt
with the stand-in cards.

With the new bench, ``signoff run signoff/link.toml`` on this machine's
8 cores took 77 s in all, 59 s of it in the specification rows, all 40
samples ran, and the planted fault was caught by the sign-off on its own
cards (17 s). ``python3 benches/standin.py`` on the decks of that run then
gave the levels of the following table in V, 49 runs in 45 s on 8 workers.

==========  ========  =========  ============  ========
Corner      Held      Least      Greatest      Low
==========  ========  =========  ============  ========
tt          0.619     0.619      0.638         0.051
ss_cold     0.588     0.588      0.654         0.101
ss_hot      0.590     0.562      0.605         0.219
ff_cold     0.650     0.650      0.671         0.003
ff_hot      0.652     0.644      0.667         0.052
sf_cold     0.589     0.589      0.651         0.028
sf_hot      0.592     0.571      0.606         0.112
fs_cold     0.647     0.647      0.674         0.018
fs_hot      0.651     0.639      0.667         0.128
==========  ========  =========  ============  ========

Attempt 7 still misses ``swing_max`` at ff_cold, ff_hot, fs_cold and fs_hot,
by up to 13.6 mV at fs_cold, and the greatest low level is 0.219 V at
ss_hot. In the 40 samples the least level is 0.600 V (sample 24) and the
greatest 0.661 V (sample 13), 0.9 mV above the band. The planted fault of
``tests/faults/enable_inverter.patch``, rerun from the sign-off's fault decks
by ``python3 benches/standin.py --fault enable_inverter``, gives a least
level of 0.531 V at ss_hot, so ``make standin`` still catches it.

5.4 Long-run bench
------------------

The power-up and sustained toggling are judged by ``benches/longrun.sp``
with ``benches/longrun.py`` (``make longrun``, run by ``make check`` after
the stand-in), on the extracted link with the stand-in cards and the
sign-off's corner headers. VDD ramps in 100 ns with the input low, and
again in 10 us at ss_cold and sf_cold. The input is held low for 4 us after
the ramp, and 50 periods of a 100 MHz square wave follow, from a rising
input edge. An operating point with the input low is taken after the
transient from the same parse of the deck. The script prints the held level
0.1 ns before the first input edge, the operating point, their difference,
the time at which the bond node enters the swing band for the last time
before that edge, and the least and greatest settled high level over the
periods, each 0.1 ns before the input rises. It fails when the bond node
never enters the band during the hold, which shows a bias that has not
started, when the held level differs from the operating point by more than
5 mV (review finding DR-23), and when a file or a figure is missing,
garbled or from a plot that is not an operating point. A level outside the
band is printed as MISS and does not fail the run.

The step limit was chosen by scratch runs of the deck at tt, ss_hot, ff_hot,
sf_cold and ss_cold against a limit of 100 ps (the runner is not kept in the
repository). A limit of 200 ps moved no level by more than 0.78 mV (ff_hot)
in about half the run time, and 50 ps moved the levels at tt by at most
0.15 mV against 100 ps. Without a limit the toggled levels moved by 5.8 mV to
7.2 mV, although nothing switches during the hold, so 200 ps is kept.

``make longrun`` after the sign-off run of section 5.3 gave the figures of
the following table, 11 runs on 8 workers in 132 s. The entry time is
counted from the start of the ramp. Every held level equals its operating
point within 0.01 mV.

================  ==========  ========  ========  =========  ============
Run               Entry (us)  Held (V)  OP (V)    Least (V)  Greatest (V)
================  ==========  ========  ========  =========  ============
tt                0.429       0.6194    0.6194    0.6040     0.6122
ss_cold           0.664       0.5880    0.5880    0.5696     0.5912
ss_hot            0.674       0.5898    0.5898    0.5555     0.5608
ff_cold           0.324       0.6497    0.6497    0.6433     0.6531
ff_hot            1.011       0.6517    0.6517    0.6361     0.6429
sf_cold           0.586       0.5888    0.5888    0.5731     0.5956
sf_hot            0.799       0.5916    0.5916    0.5636     0.5696
fs_cold           0.242       0.6472    0.6472    0.6382     0.6505
fs_hot            0.919       0.6506    0.6506    0.6300     0.6364
ss_cold, 10 us    9.334       0.5880    0.5880    0.5696     0.5912
sf_cold, 10 us    9.306       0.5888    0.5888    0.5731     0.5956
================  ==========  ========  ========  =========  ============

Every level of the long-run bench lies in the band. The toggled levels lie
below the levels of the link bench's first high run, because under a
square wave the bond node is low for only 5 ns before each high half
period. In the scratch runs of the step study the bond node followed VDD
up to 1.13 V to 1.26 V during the 100 ns ramp and fell into the band within
0.24 us to 1.0 us after it, and with the 10 us ramp it peaked at 0.86 V to
0.90 V near 7.7 us. The bench judges the level once the hold has settled
and does not judge this overshoot, which no locked row reads.

6 Crossings
===========

The link bench was run once on the extracted link of attempt 7 (commit
1872773) at 22 crossings of the specification's ranges, with the stand-in
diode cards and the corner headers of the sign-off's link decks, by
``python3 benches/study/crossings.py build/extracted/link.spice`` on four
workers (the script that ``make crossings`` runs). The first ten are the
crossings that the swing closure names, the other twelve those of section
1.2 of the architecture. The crossings are listed in the following table.

=================  ============  =========  ============  ========
Crossing           Power-up (V)  Least (V)  Greatest (V)  Verdict
=================  ============  =========  ============  ========
ss_cold_rc_low     0.588         0.576      0.603         met
ff_hot_1v14        0.590         0.565      0.590         met
sf_cold_rc_high    0.586         0.566      0.596         met
sf_cold_rc_low     0.588         0.576      0.602         met
sf_hot_rc_high     0.598         0.554      0.598         met
sf_hot_rc_low      0.590         0.561      0.590         met
fs_cold_rc_high    0.640         0.596      0.641         met
fs_cold_rc_low     0.648         0.637      0.652         met
fs_hot_rc_high     0.648         0.615      0.648         met
fs_hot_rc_low      0.649         0.626      0.649         met
ss_hot_rc_low      0.588         0.557      0.588         met
ff_cold_rc_high    0.643         0.629      0.646         met
ff_hot_rc_high     0.662         0.625      0.662         MISS
tt_1v14            0.586         0.565      0.587         met
tt_1v26            0.647         0.628      0.648         met
ss_cold_1v26       0.646         0.633      0.659         met
ss_hot_1v26        0.646         0.609      0.646         met
ff_cold_1v14       0.588         0.576      0.590         met
sf_cold_1v26       0.648         0.637      0.658         met
sf_hot_1v26        0.651         0.620      0.651         met
fs_cold_1v14       0.586         0.572      0.589         met
fs_hot_1v14        0.588         0.557      0.588         met
=================  ============  =========  ============  ========

The one miss is ff_hot with high resistors and capacitors, where the bond node
is still at 0.662 V at 2 us because the follower gate has not come down from
the supply ramp (finding F-2 of the review). It is not mended, and it stands
on the pending list under the crossings row with its figure. The figures lie
within 2 mV of those of attempt 6.

7 Open items
============

The design review of this change (design review table, section 4) found two
failing cases of high severity that the 32-bit bench does not show. The first
is reproduced on the extracted link by ``benches/study/longlow.py`` with
``benches/study/longlow.sp``, which holds the bond node low for 1 us and then
high for 100 ns. The level 50 ns into the high run of attempt 7 is listed in
the following table, from ``python3 benches/study/longlow.py`` on the
extracted link of commit 1872773 with the corner headers of the sign-off's
link decks and the stand-in cards.

==========  ============  ============
Corner      At 50 ns (V)  Peak (V)
==========  ============  ============
tt          0.639         0.639
ss_cold     0.641         0.657
ss_hot      0.601         0.605
ff_cold     0.674         0.674
ff_hot      0.667         0.669
sf_cold     0.634         0.653
sf_hot      0.603         0.607
fs_cold     0.676         0.677
fs_hot      0.666         0.668
==========  ============  ============

The figures lie within 1 mV of those of attempt 6, so the case does not depend
on the drive devices. The level passes 0.660 V at the four corners at 1.26 V.
The follower gate is kicked while the bond node is low and the OTA takes about
400 ns to restore it, so the first high bits after a long low run come out
high. This case is kept as a study deck and is listed as a miss, because no
locked row reads it. The second case is the unsettled power-up of section 6.
Neither is mended.

A fifth attempt aimed at both cases on the extracted link, with the same
study scripts in a copy of the project. A second output pair in the OTA,
which doubles its slew, settles ff_hot with high passives at 0.651 V and
passes DRC, LVS and extraction, but it leaves the long low run at 0.666 V
50 ns into the high run (fs_cold), moves three cold crossings above the band
(ss_cold and sf_cold at 1.26 V, fs_cold with high passives, up to 0.666 V) and
the least level at ss_hot to 0.541 V, at 133.4 uW. A switch that connects the
OTA output to the follower gate only while the bond node is high made the hot
corners worse. Probes of these runs show a second kick besides that of the
follower gate: the sink units lift ``vbn`` by 47 mV to 66 mV as the bond node
rises, and the OTA sees it through the replica sink. The attempt was not
kept. Decoupling ``vbn`` was probed with an ideal capacitor in attempt 6
(section 4.4), and moving part of the follower gate decoupling to VSS was not
tried.

The power row was out of reach for attempt 4 (18.2 %). Attempt 6 reached
25.8 % at tt with drive devices outside the device set, and attempt 7, within
the set, reaches 22.6 % (section 4.3), 2.4 % or 3.9 uW short of the 25 %
that the specification asks. The power row stays on the pending list with
that figure. The next terms of the power budget are the drain node of the
followers (about 7 uW), the pad sink (9.5 uW) and the drive logic (16.4 uW
in attempt 6, about 5 uW more in attempt 7). A held level that does not
follow VDD would free about 60 mV of the band, which a smaller sink could
then spend. That was not tried. The next change replaces the shifter with the
dynamically enabled form of the specification, whose AND gate and enable
chain end the charge of M16, so the power of this topology was not pursued
further.

8 Dynamically enabled form on schematic
=======================================

The specification names the level-down shifter by its principle: an AND gate
and an enable chain end the charge of M16 after each falling input. The
follower design of sections 4 to 7 keeps M16 on for the whole low input. This
section gives the figures of the paper's circuit alone, which is the reason
for a limiter, and of a first schematic of the dynamically enabled form
(attempt 8). Neither is laid out, and ``cells/lsdown.spice`` still holds
attempt 7.

Every figure of this section comes from decks built on the sign-off's own
corner and sample decks of commit 2e6c871, written by ``signoff sim
signoff/link.toml link --schematic --samples 40`` and stopped once all 49
decks were written. The study scripts take their headers and put the
stand-in diode cards in. The bench is ``benches/link.sp`` with its 2 us
power-up window.

8.1 The paper's circuit alone
-----------------------------

``benches/study/baseline/lsdown_paper.spice`` holds the proposed level-down
shifter of the low-swing TSV signaling paper, section IV-A, with no limiter.
An input inverter, an AND gate of the inverted input and a chain of three
inverters at L = 0.77 um, three buffers to the gate of M16 (W = 7.5 um) and
M17 (W = 3 um) driven from the input make up its 24 transistors. A static
inverter chain takes the place of the paper's pass device and clamp, so the
pulse is ended by logic alone. ``benches/study/baseline/sizing.py`` sized it
by V = I·T/C for 0.600 V at tt on the schematic pad: the mean M16 current
over 0 to 0.6 V is 462.9 uA and the pad charge over 0.6 V is 704.7 fF, which
gives T = 0.913 ns. The schematic pad has no pad or wiring metal, so its
load is smaller than the 985.8 fF of the extracted pad in the pad study. One
tt run set the chain length, and the tt level then came out at 0.5996 V.

The levels of ``python3 benches/study/budget.py --cells CELLS --probes
xdut.xdrv.g16,xdut.xdrv.g16`` over the nine corners, with the schematic
cells and the baseline cell, are listed in the following table. The charged
level is the mean settled level of the bits that open on a falling input
over a low pad, and the pulse is the width of the M16 gate pulse, both read
from the run folders by ``benches/study/baseline/levels.py``.

==========  ============  =========  ============  ===========  ==========
Corner      Power-up (V)  Least (V)  Greatest (V)  Charged (V)  Pulse (ns)
==========  ============  =========  ============  ===========  ==========
tt          0.221         0.221      0.600         0.599        1.004
ss_cold     0.183         0.183      0.428         0.427        1.225
ss_hot      0.355         0.355      0.571         0.567        1.446
ff_cold     0.231         0.231      0.670         0.670        0.689
ff_hot      1.259         0.807      1.259         0.808        0.924
sf_cold     0.225         0.225      0.427         0.425        1.143
sf_hot      0.331         0.331      0.560         0.558        1.267
fs_cold     0.192         0.192      0.680         0.679        0.796
fs_hot      1.260         0.803      1.260         0.806        1.071
==========  ============  =========  ============  ===========  ==========

No corner is inside the band. The power-up level is the least level at every
corner, because the input is held low through the ramp, no falling edge turns
M16 on and the floating pad takes about 18 % of the ramp. At ff_hot and
fs_hot the off M16 leaks the floating pad up to VDD. The charged level alone
spans 0.425 V to 0.808 V, which is -29.0 % to +34.9 % of the tt level,
against a band of plus or minus 10 %. The pulse moves from 0.689 ns to
1.446 ns, and the cold corners at 1.14 V lose M16 current as well. In the 40
mismatch samples at tt the charged level has a mean of 0.601 V and a standard
deviation of 12.3 mV (0.577 V to 0.632 V), and every sample fails by its
power-up level of 0.217 V to 0.227 V. The open-loop spread is therefore about
five times the band, which is why the pulse needs a limiter and the held
level a hold stage.

8.2 Topology of attempt 8
-------------------------

Attempt 8 keeps the replica, the target divider, the OTA and the bias of
attempt 7 and replaces the drive and the output stage. Its last step (step
16 of section 8.3) is kept as ``doc/study/attempts/attempt8.patch`` against
``cells/lsdown.spice`` and ``design/sizes.toml`` of commit 2e6c871. The blocks are listed in the
following table.

======================  ===========================================================
Block                   Devices and function
======================  ===========================================================
Enable chain            an input inverter and five inverters of W = 0.84 and
                        0.42 um at L = 1.15 um, so ``en`` is the input delayed
AND gate                a NAND of the inverted input and ``en`` with an
                        inverter, so ``pulse`` is high for the charge time
                        after a falling input
M16                     ``pfet_01v8_lvt``, W = 14 um, on while ``pulse`` is high
Strong followers        15 native units on the gate line ``vg``
Gate line               a transmission gate (NMOS 10 um, PMOS 24 um with its
                        own inverter) from ``vb`` during the pulse, and a
                        stacked pull-down on ``g16`` and ``pb`` after it
Compensation            a PMOS capacitor of 2.5 um by 1.5 um from ``vg`` to
                        ``g16``
Pulsed sink             15 sink units switched onto the pad at their drain
                        by a 4 um NMOS on ``pulse``
Weak stage              a copy of the replica branch (header on ``g17``, one
                        follower unit on ``vb``, one sink unit)
M17                     ``nfet_01v8_lvt``, W = 4 um, on while the input is high
======================  ===========================================================

The follower gates are cut off after the pulse, so the off M16 and the
drain node ``hd`` of the strong followers have no path into the pad while it
is high, and the strong bank does not load ``vb`` while the pad is low. The
weak stage alone holds the level after the pulse and after the power-up.

8.3 Steps of attempt 8
----------------------

The steps of attempt 8 are listed in the following table, with the least and
greatest levels of ``budget.py`` with probes on ``vb``, ``vg``, ``pulse``,
``hd``, ``g16`` and the pulsed sink drain. The first four steps ran on the
schematic pad, the others on the extracted ``sigpad`` of commit 2e6c871
(``signoff extract signoff/link.toml sigpad``), each on the filled schematic
of the patched tree with the sizes of that step.

====  ==========================================  ============================  ================
Step  Change                                      Least (V)                     Greatest (V)
====  ==========================================  ============================  ================
1     NMOS pass of 2 um from ``vb``, pull-down    0.618 at tt (tt only)         0.947 at tt
      on ``pb``, chain at L = 1.0 um
2     NMOS pass of 10 um                          0.528 at tt (tt only)         0.618 at tt
3     pull-down stacked on ``g16`` and ``pb``     0.553 at ss_hot (3 corners)   0.649 at ff_cold
4     chain at L = 1.4 um                         0.480 at ss_hot (5 corners)   0.863 at ss_cold
5     chain at L = 1.15 um, extracted pad         0.541 at ss_hot               1.145 at fs_cold
6     PMOS added to the pass, 10 um               0.539 at ss_hot               0.697 at ss_cold
7     pass of 20 and 20 um, chain at              0.436 at ss_cold (7 corners)  0.650 at fs_hot
      L = 1.05 um, not kept
8     step 6 with a pull-down of 2 um             0.554 at ss_hot               0.714 at ss_cold
9     compensation capacitor of 2 by 1.5 um       0.546 at ss_hot               0.691 at ss_cold
10    native NMOS in the pass, not kept           0.119 at fs_cold              0.543 at ff_hot
11    chain at L = 1.2 um, not kept               0.541 at ss_hot               0.692 at ss_cold
12    PMOS of the pass 16 um                      0.544 at ss_hot               0.673 at ss_cold
13    capacitor of 2.5 by 1.5 um                  0.542 at ss_hot               0.668 at ss_cold
14    PMOS gate from its own inverter (2, 1 um)   0.544 at ss_hot               0.663 at ss_cold
15    that inverter 4 and 2 um, PMOS 24 um        0.543 at ss_hot               0.655 at ff_hot
16    M17 of 4 um                                 0.544 at ss_hot               0.655 at ff_hot
17    MOS capacitor of 10 by 10 um on ``vbn``,    0.554 at ss_hot (4 corners)   0.665 at ss_cold
      not kept
18    step 16 with an NMOS of 6 um in the pass,   0.544 at ss_hot               0.656 at ss_cold
      power not run, not kept
19    step 18 with a PMOS of 20 um in the pass,   0.544 at ss_hot               0.663 at ss_cold
      not kept
====  ==========================================  ============================  ================

Step 1 shows the main hazard of the form. The pad lifts the follower gates
through their channel charge, and a small pass lets ``vg`` rise to 0.82 V
while ``vb`` is at 0.42 V, so the pad ran to 1.0 V. In step 2 the pass and
the pull-down were on together at each end of the pulse and pulled ``vb``
down by 33 mV. The stacked pull-down of step 3 turns on only once ``pulse``
and ``g16`` agree, so ``vb`` is never shorted. A chain of L = 1.4 um gave a
4.4 ns pulse at tt, which outlasts the bit at the slow corners. At the cold
corners ``vb`` is 0.52 V to 0.61 V, where an NMOS pass with its gate at
1.14 V hardly conducts, so step 5 needs the PMOS of step 6. A wider pass
loads the pulse node and delays the pulse (step 7). Steps 6 and 8 left a net
charge in ``vb`` at each pulse, 10 mV at tt, so ``vb`` rose from 0.426 V to
0.470 V over the pattern and the pad followed it in the long high runs. The
compensation capacitor of step 9 takes that charge back as ``g16`` falls. At
tt ``vb`` then stays within 2 mV over the pattern, but it steps by -12 mV at
ss_cold and by about +5 mV at ss_hot and ff_hot at each pulse, so the
balance holds at one corner only. A native NMOS in the pass (step 10) does
not turn off with its gate at VSS and shorts ``vb`` to VSS through the
pull-down. A longer chain (step 11) did not raise the level at ss_hot.
Steps 12 to 15 speed up the PMOS of the pass, which sets the overshoot of
the first bits at ss_cold. Step 16 widens M17 from 2.8 um to 4 um, which
brings the greatest level at the end of a low bit at ss_hot from 0.068 V to
0.022 V and moves no high level by more than 2 mV. A capacitor on ``vbn``
(step 17) holds the pulsed sink at its static current, which raises the
least level at ss_hot by 10 mV but lets the first bits at ss_cold pass
0.660 V, so the lift of ``vbn`` of section 8.6 also pulls down the overshoot
there. It was not kept. A narrower NMOS in the pass (step 18) keeps the band,
and a narrower PMOS (step 19) lets ss_cold pass it again. Their power was
not run, and neither was kept, because the review of section 6 of the design
review table asks for a different gate drive.

8.4 Swing of attempt 8
----------------------

The levels of step 16 at the nine corners, on the schematic ``lsdown`` with
the extracted ``sigpad``, are listed in the following table. The power-up
level is that of the weak stage alone, which stands at the replica's level.
The low level is the greatest level at the end of a low bit
(``levels_low_max_v`` of ``benches/swing.py``).

==========  ============  =========  ============  ============
Corner      Power-up (V)  Least (V)  Greatest (V)  Low (V)
==========  ============  =========  ============  ============
tt          0.618         0.587      0.618         0.001
ss_cold     0.587         0.587      0.650         0.001
ss_hot      0.591         0.544      0.591         0.022
ff_cold     0.649         0.608      0.649         0.000
ff_hot      0.655         0.637      0.655         0.006
sf_cold     0.588         0.567      0.588         0.000
sf_hot      0.596         0.561      0.603         0.006
fs_cold     0.646         0.586      0.646         0.000
fs_hot      0.650         0.613      0.650         0.017
==========  ============  =========  ============  ============

Every corner is inside the band, with 4 mV of margin at ss_hot and 5 mV at
ff_hot, short of 20 mV inside each limit, and every low bit ends within
10 % of the swing (60 mV). The mismatch runs below are of step 15, which
differs from step 16 in M17 alone. In the
40 mismatch samples at tt, run the same way on the sign-off's sample decks,
the least level is 0.569 V (sample 30) and the greatest 0.639 V (sample 4),
a margin of 29 mV and 21 mV. Ten samples each at ss_hot and fs_hot were run
on the sign-off's corner decks with mismatch switched on and the fixed seeds
101 to 110. At ss_hot the least level is 0.529 V and five samples fall under
0.540 V, and at fs_hot the greatest level is 0.672 V and four samples pass
0.660 V. The held level alone moves from 0.576 V to 0.618 V at ss_hot and
from 0.637 V to 0.672 V at fs_hot over these samples, so the offset of the
replica and the OTA takes most of that spread.

The first bit after a falling input ends below the held level at every
corner but ss_cold. At ss_hot in step 16 the pulse lasts the whole bit and
the pad is still rising by about 12 mV/ns at its end, with 47 mV left to the
held level of 0.591 V, a tail time constant of about 4 ns. This is the tail of DR-17:
the pulsed sink of 15 units is too small to settle the pad within a bit, and
a larger sink needs a larger strong bank at the same current density. At
ss_cold the first bits end at up to 0.648 V and fall towards the held level
over the long high runs, because ``vg`` still rises above ``vb`` during the
slew. A held level that does not follow VDD would free 62 mV of the band
(0.587 V at 1.14 V against 0.649 V at 1.26 V). That was not tried.

The long low run of section 7, on the cells of step 16 with ``python3
benches/study/longlow.py CELLS``, gives the levels listed in the following
table. The held level is that of the power-up hold at 1.5 us, before the
bond node is held low for 1 us.

==========  ==========  ============  ============  ============
Corner      Held (V)    First bit     At 50 ns (V)  Peak (V)
                        (V)
==========  ==========  ============  ============  ============
tt          0.613       0.595         0.613         0.618
ss_cold     0.573       0.654         0.619         0.674
ss_hot      0.644       0.546         0.582         0.589
ff_cold     0.640       0.623         0.645         0.648
ff_hot      0.695       0.638         0.654         0.657
sf_cold     0.578       0.571         0.588         0.590
sf_hot      0.676       0.560         0.593         0.597
fs_cold     0.632       0.627         0.636         0.640
fs_hot      0.681       0.626         0.645         0.648
==========  ==========  ============  ============  ============

At the four corners at 1.26 V the level 50 ns into the high run is 0.636 V
to 0.654 V, against 0.666 V to 0.676 V for attempt 7, so the gate cut-off
answers the kick of DR-18 there. At ss_cold the first bit after the long low
run reaches 0.674 V, the overshoot of the first bits of section 8.3. The
held level at 1.5 us is 0.644 V to 0.695 V at the hot corners and falls to
0.591 V to 0.655 V by 2 us, so the power-up of attempt 8 is slower than that
of attempt 7 and does not yet leave room for a long high input in the
window.

8.5 Power and static current of attempt 8
-----------------------------------------

The power of step 15 against the tapered driver, from ``python3
benches/study/power.py CELLS --corner CORNER`` with supply groups, on the
schematic ``lsdown`` and the extracted ``sigpad``, is listed in the following
table in uW.

==========  ========  ===========  ==========  ======  =====  ===========
Corner      Link      Reference    Saving (%)  Output  Drive  Enable chain
==========  ========  ===========  ==========  ======  =====  ===========
tt          124.38    162.03       23.2        85.50   26.08  6.78
ff_hot      156.61    178.69       12.4        99.28   39.85  8.98
ss_cold     104.03    153.29       32.1        74.54   20.31  5.03
==========  ========  ===========  ==========  ======  =====  ===========

The output group is M16 and the weak header, which carry the pad charge,
the pulsed sink and the charge of ``hd``. The drive group is the input
inverter, the NAND, the pulse inverter, the buffer of M16, the inverter of
M17 and the inverter of the pass PMOS, whose loads include the transmission
gate of 34 um. The OTA, bias, replica and divider draw 5.7 uW at tt. The
saving misses the 25 % at tt and ff_hot, and the extracted ``lsdown`` will
add its wiring. At ff_hot the static current with the bond node low is
16.1 uA, because the off M16 leaks through the strong followers, which
conduct with their gates and sources at VSS, into the pad that M17 holds
low, and ``hd`` is charged to VDD and emptied again in every period for the
same reason. Step 6, with a pass of 10 and 10 um, drew 123.73 uW at tt, and
step 16, with its wider M17, draws 125.83 uW at tt, a saving of 22.4 %. By
finer groups at tt, step 16 draws 77.76 uW in M16, 8.77 uW in the weak
header, which charges the pad beside M16 as well, 6.78 uW in the enable
chain, 8.46 uW in the buffer of M16, 7.56 uW in the pulse inverter, 2.90 uW
in the inverter of the pass PMOS and 7.60 uW in the input inverter, the NAND
and the inverter of M17 together.

The static VDD current of ``python3 benches/static.py --cells CELLS --corner
CORNER`` is listed in the following table, for attempt 7 on the extracted
link and for step 15 on the schematic ``lsdown`` with the extracted
``sigpad``. The bench holds each state from power-up for 100 us and checks
that two averages 50 us apart agree.

======================  =========  ===========  ============  ==============
Design                  tt, high   tt, low      ff_hot, high  ff_hot, low
                        (uA)       (uA)         (uA)          (uA)
======================  =========  ===========  ============  ==============
Attempt 7, extracted    20.43      4.62         30.69         17.58
Attempt 8, step 15      5.55       4.58         10.70         16.09
======================  =========  ===========  ============  ==============

With the bond node high at tt, attempt 8 meets the 6 uA of the specification's
static guide and misses the 4 uA aim. By supply group at tt, the weak stage
draws 0.99 uA, the replica 0.99 uA, the OTA 1.77 uA, the bias 1.27 uA, its
start-up pull-up 0.30 uA and the divider 0.23 uA. The sum agrees with the
4.58 uA of the low state plus one sink unit at the replica's 0.986 uA within
0.02 uA. For attempt 7 at tt, 4.58 uA plus sixteen such units gives
20.35 uA, against 20.34 uA simulated on schematic.

8.6 Charge equations
--------------------

``benches/study/charge.py`` holds the equations of the first-bit level and
compares them with the link bench. The slew lasts t = [Q(V1) - Q(0)] /
(I_drive - I_sink), with Q the charge of the extracted pad and of the output
stage, and ends at V1 = Veq - n·Vt·ln(I_drive/I_sink), where the followers
leave strong inversion. In the tail the follower current is I_sink·e^x with
x = (Veq - V)/(n·Vt), which gives a time constant τ = C·n·Vt/I_sink while
the pulse is on and τ/0.064 after it, when only the weak unit sinks. Veq is
the level where the followers carry I_sink. Every parameter comes from short
runs on the sign-off's corner headers with the stand-in cards, and the
script names the run of each. The figures at ss_hot and tt are listed in the
following table.

=====================================  ==========  ==========
Figure                                 ss_hot      tt
=====================================  ==========  ==========
Drive current, M16 and followers (uA)  642.1       860.4
Sink current during the pulse (uA)     30.96       31.17
Pulse width (ns)                       5.115       3.515
Slew time (ns)                         0.833       0.640
End of the slew (V)                    0.391       0.450
Tail time constant, pulse on (ns)      1.995       1.423
Predicted first-bit level (V)          0.5430      0.5880
Simulated first-bit level (V)          0.543       0.586
Level error (%)                        0.0         +0.3
Shortfall error (%)                    0.0         -6.0
=====================================  ==========  ==========

The equations agree with the link bench within 0.3 % at both corners, and the
predicted rise follows the simulated first bit at ss_hot within 15 mV from
2 ns to 4.9 ns after the edge. A level check alone would pass a factor of 2
on most parameters, because the pad ends near the held level whatever the
error, so the script also compares the shortfall below the held level within
10 %. That check fails for a factor of 2 on the sink current, the slope
factor or the charge at both corners, for half the pulse width and for the
parameters of the other corner. It does not show a factor of 2 on the drive
current, because the slew is a small part of the bit. During the pulse the
pulsed sink's drain lifts ``vbn`` from 0.524 V to a mean of 0.584 V at
ss_hot, so the 16 units draw about twice their static 15.8 uA. With the
static sink the equations give a time constant of 3.55 ns, the 3.5 ns of
DR-17, and miss the shortfall by -38 %. A run with ``vbn`` held by an ideal
source at its static level ends the first bit at 0.564 V instead of
0.547 V, so the lift of ``vbn`` costs about 17 mV at ss_hot. The parameters
were taken on step 16, and the simulated levels are those of step 15,
which lie within 1 mV.

8.7 Attempt 8 after layout
--------------------------

Step 16 was laid out with the generator of attempt 7 (``layout/lsdown.tcl``)
and its device rows rewritten. The compensation capacitor has its body on
``g16``, so it stands in an n-well of its own to the right of the P row,
1.5 um from the row's well. Every step of the following table was built by
``make netlists layout`` in a copy of the tree and extracted by ``signoff
extract signoff/link.toml link``. ``signoff run signoff/link.toml --only
drc,lvs,pex`` passed drc, lvs and pex for steps 20, 21 and 25. It was not
run for steps 22 to 24. The levels of step 20 are those of ``python3
benches/standin.py`` on the sign-off's extracted corner decks, written by
``signoff sim signoff/link.toml link --samples 40`` and stopped once they
were written, so no sample ran. The other steps ran ``python3
benches/study/budget.py --cells build/extracted/link.spice`` with probes on
``vb``, ``vg``, ``pulse``, ``hd``, ``g16`` and ``en`` on the corner decks of
section 8, with the stand-in cards. The least and greatest levels are listed
in the following table in V.

====  ===========================================  =======  ============  ============  ============  ============
Step  Change                                       tt       ss_cold       ss_hot        sf_cold       ff_hot
====  ===========================================  =======  ============  ============  ============  ============
20    step 16 as drawn, drive logic at the right   0.526    0.098         0.121         0.099         0.610, 0.653
      end of each row
21    P row placed over the N row                  0.191    0.098         0.122         not run       0.582, 0.653
22    chain at L = 0.7 um                          0.565    0.432         0.435         not run       not run
23    chain devices that re-arm it at L = 0.35     0.566    0.484, 0.639  0.512         0.535         0.620, 0.653
      um, the others at L = 1.0 um
24    input inverter 4 and 2 um, NAND 2 and 2 um,  not run  0.481, 0.640  0.531         0.549         not run
      pulse inverter 6 and 3 um, M16 buffer 6
      and 8 um
25    20 strong followers and 20 pulsed sink       0.587    0.507, 0.659  0.549         0.572         0.630, 0.667
      units
====  ===========================================  =======  ============  ============  ============  ============

Where one figure is given, the greatest level is inside the band. The chain
at L = 0.85 um in place of step 22 gave 0.558 V at tt, 0.104 V at ss_cold and
0.152 V at ss_hot, and the slow devices of step 23 at L = 1.25 um moved no
level by more than 3 mV. Step 20 gave 0.599 V at ff_cold, 0.139 V at sf_hot,
0.552 V at fs_cold and 0.528 V at fs_hot at the least, and no corner above
0.653 V. Step 23 gave 0.594 V and 0.648 V at ff_cold, 0.550 V and 0.603 V at
sf_hot, 0.551 V and 0.645 V at fs_cold and 0.572 V and 0.647 V at fs_hot.
Step 25 gave 0.604 V and 0.649 V at ff_cold, 0.570 V and 0.623 V at sf_hot, 0.558 V and 0.645 V at
fs_cold and 0.599 V and 0.647 V at fs_hot. Step 25 was drawn against commit
49c7997 in a cell of 290.39 um by 40.76 um. It is now laid out with the
generator of section 10, and ``doc/study/attempts/attempt8_layout.patch``
holds that layout (section 10.7).

The schematic runs of section 8.3 were optimistic, because the schematic
devices carry no drain and source areas and no wiring. After extraction each
chain node carries 10 fF to 13 fF of wiring in step 23 (8 fF to 9 fF in step
25, by the coupling capacitors of ``signoff extract`` summed per net), about as much as the gate load of
the next stage, because every net of the generator has a met3 column over the
height of the cell. The chain delay at tt rose from about 3 ns to about 8.5
ns, longer than a high bit, so ``en`` did not return high within a single
high bit and no pulse followed the next falling input (step 20). Placing the
P row over the N row shortened the tracks but not the columns (step 21). A
shorter symmetric chain also shortened the pulse (step 22). In step 23 the
devices that re-arm the chain after a rising input are at the least length,
so ``en`` returns within a bit and the slow devices set the pulse alone. At
ss_hot the pulse then rose 1.5 ns after the input edge and ``g16`` fell 0.7
ns later, because ``pulse`` carries 37 fF and ``g16`` 31 fF of wiring in
step 23
besides their gates, so M16 charged the pad for less than half of the bit.
Wider drive logic (step 24) and a third more follower current (step 25)
brought ss_hot to 0.549 V.

At ss_cold ``vb`` falls from 0.527 V to 0.437 V within the first four pulses
of the pattern and recovers at about 0.4 mV/ns. Every pulse charges the gate
line, 52 fF of wiring in step 25 and the gates of the strong followers, from VSS
to ``vb`` through the transmission gate, and the OTA replaces that charge
only over about 100 ns. This is finding E-1 of the design review table
(section 6) on the extracted cell. With an ideal unity buffer of ``vb`` on
the gate line in the extracted netlist of step 25, as a what-if, ss_cold
holds 0.585 V at the least but reaches 0.682 V, and ss_hot stays at 0.549
V, as the review found on schematic. An ideal 5 pF capacitor from ``vb`` to
VSS in the same netlist, a second what-if, left ``vb`` short of its level at
2 us, with the pad held at 0.311 V at ss_cold and 0.422 V at fs_cold, so a
larger decoupling of ``vb`` needs a faster start of the OTA as well (E-9).
Doubling the transmission gate besides did not change that. At ff_hot the
level creeps from 0.654 V
to 0.667 V over a long low input after the pulse.

The power of step 25 from ``python3 benches/study/power.py`` on its
extracted ``link`` and the extracted ``sigpad``, under the 100 MHz square
wave, is 181.86 uW at tt, 231.52 uW at ff_hot and 144.93 uW at ss_cold,
against 162.03 uW, 178.69 uW and 153.29 uW for the tapered driver, a saving
of -12.2 %, -29.6 % and 5.5 %. In the link bench the pulse of step 25 lasts
about 4.5 ns at tt, which nearly fills the 5 ns half period of the square
wave and makes an overlap of M16 and M17 likely (E-5), and at ff_hot the off
M16 leaks through the strong followers (E-8). The power bench was not probed
and has no supply groups here, so neither cause was measured.

Step 25 misses the band at ss_cold (0.507 V) and ff_hot (0.667 V), where
attempt 7 meets it with the stand-in (0.543 V and 0.651 V at the least and
greatest), so ``cells/lsdown.spice`` keeps attempt 7. The next step is a
buffered drive of the gate line with its own current (E-1), together with
E-2 and E-4.

8.8 Open work on the form
-------------------------

A fresh review of attempt 8 on schematic (design review table, section 6)
found that 100 MHz toggling walks the level out of the band at ss_cold,
fs_cold and ss_hot, because every pulse leaves charge on ``vb``, and that the
gate line, the end of the pulse, the pulse width at the slow corners, the
mismatch margin at fs_hot and ss_hot, the power at tt and the power-up at
the hot corners need changes. Section 8.7 confirms E-1 on the extracted
cell. The product cell, the window with a long high input and the first
PRBS bit at 0 in the sign-off runs of the product, a judged toggle phase,
the low level in the stand-in's printout, the planted fault in the new chain,
the saving at tt and ff_hot and the mismatch runs after extraction are open.

8.9 Attempt 9
-------------

Attempt 9 answers findings E-1, E-2 and E-4 on the study cell of section
10.7. The transmission gate, its inverter and the stacked pull-down of the
gate line ``vg`` are replaced by a push-pull driver held at ``vb`` by a
replica of one eighth of its size and an amplifier of its own, so no pulse
takes charge from ``vb``: eight lvt pull-up units of 4 um behind a drain
switch of 16 um, a pull side of 64 um with its body on ``vg``, and a
pull-down of 2 um. The driver is switched by the NAND output, which leads
``g16`` by two stages, so ``vg`` is at VSS before M16 turns off. A
capacitor of 5 um by 1.5 um from an inverted copy of ``hd`` takes back part
of the charge that the followers push into ``vg`` as the bond node rises.
Every added transistor is lvt at L >= 0.35 um. The design is kept as
``doc/study/attempts/attempt9.patch`` against commit 87a31bc, with a report
beside it that lists fourteen steps and the command behind every figure.

Steps 12 to 14 hold the band at the nine corners on schematic with the
stand-in cards, and the laid-out step 14 (drc, lvs and pex pass) holds it
on the extracted link from 0.560 V (ss_cold) to 0.656 V (ff_hot). Under the
100 MHz square wave of the long-run bench the extracted link stays between
0.5655 V and 0.6589 V at the nine corners, so ``vb`` no longer walks, where
attempt 8 left the band at four corners (0.498 V at fs_cold to 0.732 V at
sf_hot on schematic). The margin is 1.1 mV at ff_cold under toggling. The
power misses by far: 168.24 uW at tt on the schematic of step 13 (a saving
of -3.8 %) and 218.20 uW on the extracted link of step 14 (-34.7 %), because
every pulse moves the gate line by about 0.4 V with current flowing through
the pull-up and the pull side together, some 35 uW at tt. The mismatch
samples, ff_hot and ss_cold power, the static current and the sign-off's
own cards were not run, so ``cells/lsdown.spice`` keeps attempt 7. The next
step is a driver whose two sides are never on together, for example a
pull-up that stops at ``vb`` by its own threshold with the pull side only
on during the rise of the bond node.

8.10 Attempt 10
---------------

Attempt 10 aims at the power of attempt 9 on schematic. Its steps cut the
replica current of the gate-line driver from four sink units to one, widen
the replica pull-up unit to 6 um and narrow the pull side to 52 um with a
replica of 6.5 um, and four more steps that left the band were not kept.
The kept step 7 holds the band at the nine corners on schematic with the
stand-in cards (0.545 V at ss_hot to 0.657 V at ff_hot) and under the
100 MHz square wave (0.5479 V to 0.6577 V, 2.3 mV of margin at ff_cold),
and draws 152.33 uW at tt, a saving of 6.0 % against -3.8 % for attempt 9.
The gate group fell from 36.20 uW to 22.53 uW, most of it the drain switch
of the pull-up, which charges the gate line from VSS to ``vb`` in every
period. M16 alone draws about 86 uW, so even without a gate drive the
saving would stay under the 25 % that the specification asks, which needs
121.52 uW or less. The design is kept as
``doc/study/attempts/attempt10.patch`` with its report. Its layout was not
redrawn, and ff_hot and ss_cold power, the static current and the mismatch
samples were not run.

9 Run times
===========

A run of ``.ci/run`` on a clean clone of commit 50ae36f (the first design with
the stand-in and the 100 ps bench step), limited to two cores with
``taskset -c 0,1`` and an empty HOME, spent 1617 s in ``make check``: 1283 s
in the specification rows, 163 s in the fault run, 138 s in the stand-in (8.5 %
of the whole) and 29 s in the unit tests. Before the bench step was raised, a
clean-clone run of the first design took 2924 s on 8 cores.

A run of ``.ci/run`` on a clean clone of commit a2cc211 (the follower design
and the Gear bench), limited to two cores the same way, ended with status 0
after 2027 s in ``make check``: 1352 s in the specification rows, 325 s in the
fault run, 309 s in the stand-in (15 % of the whole) and 35 s in the unit
tests. On this machine's 8 cores the sign-off run of the same design took
556 s and the stand-in 110 s. The stand-in therefore stays under 5 minutes on
8 cores and takes 5.2 minutes on 2, and ``make check`` stays under 45 minutes
on 2 cores.

A run of ``.ci/run`` on a clean clone of commit 2689003 on this machine's
8 cores ended with status 0 after 625 s in ``make check``: 371 s in the
specification rows, 121 s in the fault run, 86 s in the stand-in and 40 s in
the unit tests.


A run of ``.ci/run`` on a clean clone of commit 1035a97 (attempt 6, with the
fault rerun in the stand-in) on this machine's 8 cores, with an empty HOME,
ended with status 0 after 1668 s in ``make check``: 1011 s in the
specification rows, 243 s in the fault run, 283 s in the stand-in, 78 s in the
stand-in of the fault and 49 s in the unit tests. The specification rows took
three times as long as for commit 2689003, because fewer runs stop early on
the sign-off's diode cards and the others take 200 s to 340 s each. This
design was not timed on 2 cores.

A run of ``.ci/run`` on a clean clone of commit 1872773 (attempt 7) limited
to two cores with ``taskset -c 0,1``, an empty HOME and a copy of the shared
folder beside it passed the unit tests (160 s), the device check, DRC, LVS
and extraction, and was still in the specification rows when it was stopped
after 170 minutes, to leave the machine's cores to the last run of
``.ci/run`` of the session: 40 of the 49
link decks had started. The link decks on the sign-off's diode cards took
222 s to 841 s each, 437 s on average, on one core, while the other six cores
ran the studies of this report and a second run of ``.ci/run``, so the
figures are slower than on an idle machine. At that rate the 49 decks take
about 180 minutes on two cores, and with the fault run and the stand-in
(section 4.2 gives their times on 6 cores) ``make check`` would take about
4 hours on 2 cores, against the 55 minutes asked and the 60 minutes that CI
has. It misses by more than 115 minutes, the time at which it was stopped
less 55. The power-up window, which is 2 us of the 2.16 us of every link
run, cannot be shortened (section 5.1), so the remedy lies elsewhere: fewer
or shorter runs on the sign-off's slow diode cards, which the project does
not choose, or a shorter bench for the mismatch samples. Neither was tried.

The run of ``.ci/run`` of section 4.2 (commit 1cc2990, 6 cores with
``taskset -c 2-7``, empty HOME) ended with status 0 after 6934 s in
``make check``: 4842 s in the specification rows, 748 s in the fault run,
973 s in the stand-in and 208 s in the stand-in of the fault, the rest in the
unit tests and the layout checks. The 2-core run above ran beside it for most
of its time, and so did the window study, so neither time is that of an idle
machine.

A run of ``.ci/run`` on a clean clone of commit 2887a37 (attempt 7 in the
cells, with the studies of section 8) on this machine's 8 cores, with an
empty HOME and a copy of the shared folder beside it, ended with status 0
after 4387 s in ``make check``: 100 s in the unit tests (222 tests), 3122 s
in the specification rows, 490 s in the fault run, 524 s in the stand-in and
142 s in the stand-in of the fault. No other simulation ran beside it.
This commit was not run on 2 cores, so the 2-core time of
``make check`` is still the estimate of about 4 hours above, against the
55 minutes asked.

A run of ``.ci/run`` on a clean clone of commit 4a1de2f (the link bench from
its operating points and the long-run bench), limited to two cores with
``taskset -c 0,1``, an empty HOME and a copy of the shared folder beside the
clone, ended with status 0 after 646 s in ``make check``, against the
55 minutes asked. Two helpers' scripts and layout runs used cores 2 to 7 of
the machine during the run, at a load average under 2. The phases, as
``make check`` now prints them, are listed in the following table.

==============================  ========
Phase                           Time (s)
==============================  ========
Unit tests (484)                36
Device check                    0
Sign-off, layout checks         13
Sign-off, specification rows    183
Sign-off, fault run             38
Stand-in, link decks            103
Stand-in, fault decks           19
Long-run bench                  263
Whole ``make check``            646
==============================  ========

The sign-off's phase total was 225 s, of which the table gives the checks
that the sign-off timed. The largest phase is now the long-run bench, whose
two 10 us ramps take about 90 s each. The speed-up of the specification rows
comes from the operating-point start of section 5.3, whose run time on the
sign-off's own cards was measured there before it was counted.

A run of ``.ci/run`` on a clean clone of commit a823c8c (the layout of
section 10), limited to two cores the same way, with an empty HOME and a copy
of the shared folder beside the clone, ended with status 0 after 2356 s in
``make check``, against the 55 minutes asked. The phases are listed in the
following table.

==============================  ========
Phase                           Time (s)
==============================  ========
Unit tests (543)                39
Device check                    1
Sign-off, layout checks         19
Sign-off, specification rows    1653
Sign-off, fault run             91
Stand-in, link decks            143
Stand-in, fault decks           55
Long-run bench                  367
Whole ``make check``            2356
==============================  ========

The specification rows grew from 183 s to 1653 s because of two decks. The
second operating point of samples 2 and 32 ends only by the transient
operating point of ngspice on the sign-off's cards (section 10.4), and the
two decks took 702 s and 1274 s, against 80 s or less for each of the other
47. The deck of sample 32 therefore stands 9 minutes under the 30 minutes
that the sign-off allows a run. Helpers' runs used cores 2 to 7 during this
run.

On commit 87a31bc, whose layout differs from that of a823c8c only in the
``g16`` track and the risers of the long amplifier gates, the sign-off run
on cores 2 to 7 ended in an error: the deck of sample 31 had not finished
its second operating point after 30 minutes, while samples 2 and 32 took
193 s and 96 s. Which samples need the transient operating point on the
sign-off's cards therefore changes with small changes of the extracted
netlist. The link bench of the sign-off configuration now allows each run
60 minutes (``minutes = 60``), which changes no row, corner, sample or
limit.

A run of ``.ci/run`` on a clean clone of commit f586cf6 (the layout of
commit 0d38459 with the hour per run), limited to cores 0 and 1 the same
way, ended with status 0 after 3387 s in ``make check``, 92 s over the
55 minutes asked. The phases are listed in the following table.

==============================  ========
Phase                           Time (s)
==============================  ========
Unit tests (543)                41
Device check                    0
Sign-off, layout checks         19
Sign-off, specification rows    2665
Sign-off, fault run             96
Stand-in, link decks            141
Stand-in, fault decks           56
Long-run bench                  381
Whole ``make check``            3387
==============================  ========

The deck of sample 31 took 2456 s, every other deck 76 s or less. The same
deck run alone on one core took 2441 s to its held level of 0.5648 V. To
cut it, the length of the transient operating point (ngspice's ``optran``,
10 us by default) was tried on a copy of that deck with the sign-off's
``.spiceinit``: with 2 us, 3 us and 5 us the deck took 159 s, 156 s and
163 s, and the held level came out at 0.5808 V, 0.5451 V and 0.5660 V.
The level on those cards does not settle with the length, so the bench
keeps the default, and ``make check`` on 2 cores stays over the 55 minutes
for this commit. In the logs of the 49 stand-in runs of the same
clean-clone run no operating point needed the transient fallback, so the
setting does not reach the levels that the stand-in judges.

A run of ``.ci/run`` on a clean clone of commit c321a4e (M17 at 8.4 um),
limited to cores 0 and 1 the same way, with an empty HOME and a copy of the
shared folder beside the clone, ended with status 0 after 1132 s in
``make check``, within the 55 minutes asked. No other simulation used
cores 0 and 1 during the run. The phases are listed in the following table.

==============================  ========
Phase                           Time (s)
==============================  ========
Unit tests (560)                76
Device check                    0
Sign-off, layout checks         28
Sign-off, specification rows    276
Sign-off, fault run             108
Stand-in, link decks            154
Stand-in, fault decks           57
Long-run bench                  450
Whole ``make check``            1132
==============================  ========

The specification rows fell from 2665 s to 276 s. In this run the sign-off
noted no operating point of the link decks that converged only by
ngspice's transient fallback, while in its run of commit b2c116a it noted
one, and the deck of sample 31 again ran for more than 49 minutes there,
beside other runs on the same cores. Which
decks need the fallback changes with small changes of the netlist (see
above), so the time can grow again with the next one.

10 Level-down layout by the layout practice
===========================================

The cell of attempt 7 was redrawn by the layout practice of the
architecture, section 9.1, and finding DR-25 of the design review.

10.1 Layout
-----------

``layout/lsdown.tcl`` draws the cell of attempt 7 in three blocks. The drive
logic is one strip in signal order (the NOR, the buffer of M16, the NAND,
the inverter of M17, then M16 over M17, whose four fingers stand under the
two of M16), each stage's NMOS under its PMOS on one poly line where both
share a gate, stages abutted on shared diffusion, outputs strapped in li1
and the rails in met1 at the strip's edges. The gate nets ``g16``, ``in``
and ``g17`` run along the strip on met1 tracks. The follower and sink banks
are islands of shared source and drain, eight units on each side of the
replica island, which stands at the centre of its bank between two dummies.
A native dummy conducts at a gate voltage of zero, so each has its gate,
source and drain tied to the net it abuts (``out``, ``rh`` or ``rs``, review
finding DR-25). The amplifier and bias form one block: the input pair, the
output mirror and the bias PMOS pair are drawn as ABBA, and the load mirrors
as BBAA CDDC AABB, all in fingers of half their width with a dummy at each
end. The bias mirror ``mb1`` and ``mt1`` stands side by side at the centre
of the ``mk`` halves. Every dummy is listed in ``cells/lsdown.spice``, so LVS
matches it. Only the nets that leave a block (``vb``, ``vbn``, ``rs``,
``rh``, ``tgt``, ``br``, ``in``, ``out`` and the supplies) use met2 or met3.
Tap strips run along every row, and each is tied to its rail at most 7.8 um
apart, the sink rail's met1 drops at most 10.5 um apart (a scan of the GDS
in KLayout that is not kept in the project). A strip finger under the kit's least width
of 0.42 um stops the generator.

The cell measures 308.99 um by 30.78 um (9511 um²), against 10504 um² on
commit a436dbf, before the amplifier block was redrawn, and ``link`` covers
42729 um². ``make signoff`` on commit 8b48bb2
passed drc, lvs and pex, and so did the sign-off run of commit 7b6236d,
whose wider M17 leaves the cell size unchanged.

10.2 Wiring
-----------

The extracted wiring of the main nets of ``lsdown`` from ``make wiring`` is
listed in the following table in fF, for commit d2bfbe1 (the generator of
attempt 7), commit a436dbf (the logic strip and the banks), commit 8b48bb2
(the amplifier block in common centroid as well) and commit 0d38459 (the
``g16`` track and the risers of the long amplifier gates shortened). The
other figures of this section are those of commit 8b48bb2.

==============================  ========  ========  ========  ========
Net                             d2bfbe1   a436dbf   8b48bb2   0d38459
==============================  ========  ========  ========  ========
``g16``                         11.219    3.141     3.141     2.941
``g17``                         10.918    2.862     2.863     2.862
``nand1``                       9.324     1.917     1.919     1.911
``in``                          9.032     2.166     2.167     2.118
``nor1``                        8.402     2.294     2.296     2.280
Logic nets in all               53.045    12.468    12.474    12.202
``out``                         68.584    30.008    30.426    30.426
``hd``                          27.021    13.897    13.896    13.896
``vb``                          101.045   101.754   66.144    65.664
``vbn``                         74.383    87.371    53.540    53.548
``rh``                          23.125    13.811    41.900    41.900
``rs``                          9.013     34.638    27.754    27.754
Whole cell                      639.568   580.375   508.525   507.927
==============================  ========  ========  ========  ========

The logic nets carry 12.2 fF of wiring against 120.3 fF of gate load, a
ratio of 0.10 against 0.44 before, and the aim of 60 fF in all is met. Every
node of the logic meets the aim of 3 fF, ``g16`` with 2.941 fF after its
met1 track was made to start at the NAND's gate pad instead of running over
the li1 link that already joins the buffer to that pad. The drive has no
enable chain yet, so its nodes are those of the study cell of section 10.7.
``vb`` carries 65.7 fF, of which 3.3 fF couples to ``out`` and 2.6 fF to
``hd`` where the follower gate bar crosses the drain and source strips, and
about 0.02 fF to the logic nets. Its li1 track inside the amplifier block
runs 78.9 um from the decoupling device ``mbc`` to the block's exit, past
the bias PMOS, the load mirrors and the start-up device, whose order does
not shorten the distance. ``rh`` grew because the replica header reaches the
centre of the follower bank.

The extraction of ``g17`` was compared once with a hand calculation from
the drawn geometry. The net's shapes were selected in Magic with ``select
net`` in the flattened cell and measured in KLayout (the two scripts are not
kept in the project). Without the gates, ``g17`` holds 1.515 um² of poly
with 10.14 um of edge outside the gates, 1.234 um² of li1 with
15.20 um of edge and 1.385 um² of met1 with 12.50 um of edge. With the area
and fringe figures of the extraction section of the kit's Magic technology
file (poly 106.13 aF/um² and 55.27 aF/um, li1 36.99 aF/um² and 40.70 aF/um,
met1 25.78 aF/um² and 40.57 aF/um), the net holds 1.93 fF to the substrate.
The sidewall figures of the same section give about 1.46 fF of coupling to
the nearest neighbours, 3.39 fF in all, against 2.862 fF extracted, a ratio
of 1.18. The hand figure does not reduce the fringe of an edge that a close
neighbour shields, so it lies high. The same steps give 2.85 fF for ``g16``
against 3.141 fF extracted.

10.3 Power
----------

The power under the 100 MHz square wave from ``python3
benches/study/power.py CELLS --signoff runs/signoff_check2 --corner
CORNER`` is listed in the following table in uW. CELLS is the extracted
``link`` and ``sigpad`` of commit 8b48bb2 joined in one file, or the
schematic ``link`` and ``lsdown`` with the extracted ``sigpad``, and the
headers are those of the sign-off's corner decks of ``make check`` on that
commit, whose run folder was copied to ``runs/signoff_check2``.

Every simulated power figure of this section is taken by that script over ten
periods just after a 1.8 us hold with the input low, before the link settles
under toggling, and without the level-up shifter behind the pad. In sustained
toggling the saving was seen below 25 % at every corner, ss_cold included.
That observation comes from a run outside this study, which no bench of the
project repeats, so it carries no figure here.

==========  =========  =========  ===============  ==================  ==================
Corner      Extracted  Schematic  Reference        Saving, extracted   Saving, schematic
                                                   (%)                 (%)
==========  =========  =========  ===============  ==================  ==================
tt          118.24     110.98     162.03           27.0                31.5
ff_hot      139.82     131.31     178.69           21.8                26.5
ss_cold     104.77     100.27     153.29           31.7                34.6
==========  =========  =========  ===============  ==================  ==================

At tt the extracted cell draws 7.26 uW (6.5 %) more than its
schematic, against 14.47 uW (13.0 %) for the layout of commit d2bfbe1
(125.35 uW against 110.88 uW on the same script). The aim of 5 % is missed.
The difference is split in the following table. The junction term comes from
a second run of the same script on the extracted netlist with every ``ad``,
``as``, ``pd`` and ``ps`` removed (114.57 uW), and the wiring term is what
remains.

=========================================================  ============
Part                                                       Power (uW)
=========================================================  ============
Drain and source junctions of the extracted devices        3.67
Wiring                                                     3.59
Difference of extracted and schematic at tt                7.26
=========================================================  ============

By C·V·VDD·f at 100 MHz from the wiring of section 10.2, the logic nets
(12.47 fF switched from 1.2 V) draw 1.80 uW, ``out`` (30.4 fF to 0.62 V)
2.26 uW and ``hd`` (13.9 fF to about 0.6 V) 1.00 uW, 5.06 uW in all. The
sum lies 1.5 uW above the simulated wiring term, because it counts every
capacitor against a quiet node, while ``out`` and ``hd`` and the logic nets
among themselves couple to nets that switch with them. The logic wiring drew
about 7.6 uW by the same rule before the layout. To come within 5 % the cell
must shed 1.7 uW, about half its junction term, and the follower and sink
banks, whose shared diffusions carry ``out`` and ``hd``, are the next place
to look. In the script's window the saving is 27.0 % at tt and 21.8 % at
ff_hot. The power row stays open, because the power bench and the full-swing
reference that it reads are not built.

M17 was then made three times as wide (section 1). The same script on the
extracted ``link`` and ``sigpad`` of commit 7b6236d, with the headers of the
sign-off's corner decks, gives the figures of the following table in uW,
beside those of commit b2c116a, whose layout is the one described above.

==========  ===============  ===============  ===========  ===============  ===============
Corner      Link, b2c116a    Link, 7b6236d    Reference    Saving, b2c116a  Saving, 7b6236d
                                                           (%)              (%)
==========  ===============  ===============  ===========  ===============  ===============
tt          118.28           124.00           162.03       27.0             23.5
ff_hot      139.76           146.55           178.69       21.8             18.0
ss_cold     104.74           112.46           153.29       31.7             26.6
==========  ===============  ===============  ===========  ===============  ===============

Of the 5.72 uW added at tt, about 3.6 uW is the charge of the deeper swing.
The bond node now ends each low bit near 0.1 mV instead of about 30 mV, so
each period takes 30 fC more from VDD (1 pF x 30 mV, times 1.2 V and
100 MHz, a hand estimate). Most of the rest is the gate of M17. The
wiring report of ``make wiring`` on commit 7b6236d gives ``g17`` 40.58 fF of
gate load on 12.4 um of gate width, and 3.60 fF of wiring (2.86 fF before),
so the 5.6 um of added width are about 18 fF switched from 1.2 V, or about
2.6 uW by C·V²·f. The two estimates sum to 6.2 uW against the 5.72 uW
simulated. In the script's window the saving is now below 25 % at tt as
well as at ff_hot.

10.4 Levels
-----------

``make check`` on commit 8b48bb2 (on this machine's 8 cores) gave the
levels of the following table in V. The stand-in and the long-run bench use
the extracted link with the stand-in cards, the sign-off's corner decks its
own clamp cards.

======================================  ====================  ====================
Figure                                  Least                 Greatest
======================================  ====================  ====================
Stand-in, nine corners                  0.5660 (ss_hot)       0.6685 (fs_cold)
Stand-in, 40 samples at tt              0.5983 (sample 10)    0.6532 (sample 8)
Long-run bench, 11 runs                 0.5600 (ss_hot)       0.6526 (ff_cold)
Sign-off's cards, nine corners          0.5409 (sf_hot)       0.6667 (ff_hot)
Sign-off's cards, 40 samples            0.5651 (sample 31)    1.2507 (sample 33)
======================================  ====================  ====================

The least levels meet the band everywhere, so the rows ``swing_min`` and
``swing_min_mismatch`` left the pending list. The stand-in misses the upper
limit at ff_cold, ff_hot, fs_cold and fs_hot in the first high run after the
input held high, by up to 8.5 mV, as before the layout (0.6707 V at fs_cold
on commit a436dbf), and the long-run bench meets it at every corner. The
greatest low level at the end of a low bit is 0.1557 V at ss_hot, against
the 60 mV of the guide. On the sign-off's cards, the input-low operating
point of sample 33 lands at 1.2507 V, where the stand-in gives 0.6247 V for
the same sample. On commit a436dbf six samples landed at 0.680 V to 1.280 V
in the same way. The added dummies change the draw of each sample (the
stand-in's greatest level of sample 27 moved from 0.6607 V to 0.6349 V), so
the samples of the two commits are not the same parts.

The second operating point of samples 2 and 32 took 12 and 22 minutes on
the sign-off's cards. In both, Newton iteration, gmin stepping and source
stepping failed, and the transient operating point of ngspice ended it. In
a copy of the deck of sample 32 with ``set ngbehavior=hsa``, which the
sign-off's runs report, the same happens, and the transient operating point
had not ended after 20 minutes when it was stopped. A shunt of 1e12 ohm at every
node (``option rshunt``) ends it in under 2 minutes at 0.5936 V, against
0.6132 V without the shunt. The held level on those cards therefore depends
on the route to the operating point by 20 mV. The shunt was then set before
the second operating point of all 49 decks of that run, with the sign-off's
``.spiceinit``. 44 held levels moved by under 0.1 mV, those of samples 9, 31
and 32 by +9.1 mV, +41.2 mV and -19.7 mV, and sample 33 came to 0.6539 V
instead of 1.2507 V, while the deck of sample 2 was still in its operating
point after 14 minutes and was stopped. The shunt cures neither the run time
nor the spread of the held level on those cards, so the bench was not
changed.

The clean-clone run of commit f586cf6 (section 9), whose layout is that of
commit 0d38459, gave on the sign-off's cards a least level of 0.5406 V at
sf_hot and a greatest of 0.6668 V at ff_hot at the corners, and 0.5648 V to
0.6558 V in the 40 samples, so no sample landed above the band there. Its
stand-in gave the levels of commit 8b48bb2 within 0.1 mV (0.5660 V and
0.6685 V at the corners, 0.5983 V and 0.6532 V in the samples). The row
``swing_max_mismatch`` therefore left the pending list.
The specification rows took 1363 s of the sign-off run, against 150 s on
commit a436dbf.

``make crossings`` on commit 8b48bb2 gave 11 of 22
crossings outside the band, every one above it in the first high run after
the input held high, the worst 0.7202 V at ss_cold with VDD at 1.26 V,
against 11 of 22 and 0.7196 V on commit d2bfbe1. Its long-run bench at the
crossings and in the 40 samples, 67 runs, found the toggled levels between
0.5616 V (sf_hot with high passives) and 0.6639 V, with four levels above
the band at ss_cold and sf_cold with VDD at 1.26 V, both ramps.

The phases of ``make check`` on commit 7b6236d, run one by one in a clean
clone on this machine's 8 cores, gave these levels with M17 at 8.4 um. The
stand-in holds the least level and the least swing of an edge in the band at
every corner and sample (0.5647 V and 0.5616 V at ss_hot), and the long-run
bench holds all 11 runs in the band (least 0.5545 V at ss_hot, greatest
0.6520 V at ff_cold). The sign-off's cards give 0.5359 V at ss_hot for the
least level and 0.5327 V for the edge, both below the band.

The levels on those cards are not a property of the design. With only the
width of M17 in the extracted link of commit b2c116a scaled to 1, 1.5, 2, 3
and 4 times 2.8 um, the input-low operating point of ss_hot on the
sign-off's cards lands at 0.5799 V, 0.5705 V, 0.5939 V, 0.5615 V and 0.5733
V, while the stand-in cards give 0.58959 V within 1.2 uV at 1, 2, 3 and 4
times. The rows ``swing_min`` and ``swing_edge_min`` therefore carry
``tool:`` rows on the pending list again.

The 40 samples of commit 7b6236d are new parts, because the two added M17
fingers shift the mismatch draw of the devices after them (on the stand-in
the held level of sample 4 is 0.6301 V on commit b2c116a and 0.6475 V on
commit 7b6236d, also with M17 scaled back to 2.8 um). On the stand-in the
greatest level of sample 4 is 0.6648 V, above the band. With M17 scaled back
to 2.8 um in the same draw it is 0.6654 V, so the wider M17 is not the
cause. The sign-off's cards meet ``swing_max_mismatch`` on that commit
(greatest 0.6532 V, at sample 16), so the row cannot stand on the pending
list, and the stand-in prints the miss.

The swing of an edge that ``benches/swing.py`` prints was compared once with
ngspice's own measure statements at the same two instants, in a deck of
ss_hot built as the stand-in builds its decks (the sign-off's header with
the stand-in cards, the extracted link and the link bench) on commit
b2c116a. Both give 0.42656 V for the least edge (the rising edge of bit 22,
from 0.1512 V to 0.5778 V), and 0.44804 V for the falling edge before it.

10.5 Static current
-------------------

The static VDD current from ``python3 benches/static.py --cells CELLS
--signoff runs/signoff_check2 --corner CORNER`` is listed in the following
table in uA, with the bond node high and low, beside attempt 7 on the layout
of commit 1872773 (section 8.5).

===========================  ========  =======  ============  ===========
Netlist                      tt, high  tt, low  ff_hot, high  ff_hot, low
===========================  ========  =======  ============  ===========
Extracted, commit 8b48bb2    20.43     4.59     31.47         15.50
Schematic, commit 8b48bb2    20.34     4.58     30.68         15.37
Extracted, commit 1872773    20.43     4.62     30.69         17.58
===========================  ========  =======  ============  ===========

No dummy draws current into the bond node: the extracted cell lies within
0.09 uA of its schematic at tt and within 0.8 uA (2.6 %) at ff_hot with the
bond node high, where the amplifier's fingers of half width fall in another
model bin than the schematic's whole devices. ``make static`` gave the same
extracted figures at tt and ff_hot on commit a436dbf within 0.6 uA.

10.6 Planted faults
-------------------

The planted fault ``enable_inverter`` makes the buffer NMOS of M16 about five
times too narrow, to turn M16 on late. On the strip the narrowest buffer
NMOS is two fingers of 0.42 um. On the sign-off's cards the least level
moved by under 1 mV (0.54176 V against 0.54103 V at sf_hot on commit
a436dbf, 0.54081 V against 0.54090 V on commit 8b48bb2), and on the
stand-in of commit 8b48bb2 by 5.3 mV (0.5607 V against 0.5660 V at ss_hot),
with both levels inside the band. With M17 at 8.4 um (commit 7b6236d) the
stand-in gives 0.5591 V against 0.5647 V at ss_hot. The fault is not caught
and stays as a miss listed in the pending list, which ``make standin`` runs
and prints with ``--listed-miss``. The design was not made weaker to catch
it.

A second planted fault, ``header_width``, draws M16 at a tenth of its width
(1.4 um). It fails the least level at every corner: 0.1035 V at sf_cold on
the sign-off's cards and 0.1187 V at sf_cold on the stand-in, both on commit
8b48bb2. Drawing it showed that a
narrow header left its drain unconnected to the follower drains, because
the drain's contacts did not reach the height of its bus. The generator now
draws a met1 stub from each header contact to the bus. On commit 7b6236d the
stand-in gives 0.1141 V at sf_cold. There the sign-off judges neither
fault, because its own clamp cards fail ``swing_min`` at ss_hot without a
fault (section 10.4), and both faults stand on the pending list.

10.7 Study cell of attempt 8
----------------------------

Step 25 of section 8.7 was laid out with the new generator in a copy of the
tree, and ``doc/study/attempts/attempt8_layout.patch`` now holds it against
commit b1202aa, with its report beside it. The enable chain and the AND gate
are stages of the strip, the banks hold twenty strong units and the weak
stage, and the amplifier block of section 10.1 stands right of the
resistor chains. ``signoff run signoff/link.toml --only drc,lvs,pex`` passed
in a copy of main with the patch applied. The cell measures 343.91 um by
37.16 um. Its main figures at tt, from the report, are listed in the
following table.

=====================================  ==================  ==================
Figure                                 Extracted link      Schematic lsdown
=====================================  ==================  ==================
Chain node wiring, ``c1`` to ``en``    1.19 to 1.38 fF     -
Logic nets in all (14 nets)            82.5 fF             -
Gate line ``vg``                       48.5 fF             -
Chain delay                            2.623 ns            1.910 ns
Pulse width                            2.926 ns            2.155 ns
Least level (stand-in cards)           0.578 V             0.590 V
Power                                  159.88 uW           132.86 uW
Saving                                 1.3 %               18.0 %
=====================================  ==================  ==================

Every chain node meets the aim of 3 fF, against 8 fF to 9 fF in step 25.
The chain delay fell from about 8.5 ns to 2.6 ns. The logic nets miss the
aim of 60 fF, because ``pulse`` (20.1 fF), ``g16`` (17.4 fF), ``pbs``
(13.8 fF) and ``g17`` (12.0 fF) run from the strip to the gate line and the
pass gate, and the extracted power is 27.0 uW (20 %) above the schematic's.
The cause of that difference was not split, because the extracted link is
flat and the power runs have no supply groups. Only tt was run.

10.8 Open items
---------------

The following items of the layout practice are not met.

* ``vb`` carries 65.7 fF, with a track of 78.9 um inside the amplifier
  block.
* The bias mirror ``mb1`` and ``mt1`` stands side by side between dummies at
  the centre of the ``mk`` halves, not in common centroid. Each is one unit
  of 1.0 um by 2 um, and fingers of half width fall in another model bin:
  two fingers of 0.5 um carried 4.4 % to 5.6 % less current than one of
  1.0 um in a scratch sweep at tt, which would move the ratio to the ``mk``
  and sink units by about 5 %.
* The extracted power at tt exceeds the schematic's by 6.5 %, against the
  aim of 5 %.
* The study cell of attempt 8 misses the logic total of 60 fF, its power
  exceeds its schematic's by 20 %, and its corners, samples and static
  current were not run.
* The planted fault ``enable_inverter`` is not caught.
