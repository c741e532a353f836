.. ==============================================================================
.. failures.rst  design failures met, with cause and fix
.. ==============================================================================

Towpath-MDAC design failures
============================

1. Failures
-----------

Each failure below was met in a simulation of this project. The bench and
corner that showed it are named with its cause and its fix.

1.1 Power-down current of 370 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pd bench at ff_hot drew 370 uA. In power-down the CMFB sense node floats
on its capacitors and settled near 0.3 V, so the sense PMOS stayed on, its
diode held the CMFB part of the tail on, and the first stage pulled the output
PMOS gates low. A cascode PMOS was added under the sense device, with its gate
on vbcp, which power-down clamps to vdda. The CMFB current is then cut with the
rest of the bias.

1.2 Power-down current of 10.6 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CMFB cut, the pd bench at ff_hot still drew 10.6 uA. Each
bootstrapped switch leaked 260 nA with its control low, and the operating
point showed that almost all of it passed through off PMOS devices of
L = 0.15 um, each leaking about 32 nA at ff and 85 C. The same device at
L = 0.18 um leaks 1.9 nA, and at 0.25 um 6 pA. Every PMOS logic device in
tp_bootsw, tp_sc, tp_clkgen, tp_cmfb and tp_bias was moved to L = 0.18 um,
except the refp switches, whose leakage is drawn from refp and whose
resistance sets an in-loop pole. The bench then read 0.32 uA, and the
phase generator still met its widths at ss_hot (phase 2 at 22.68 ns).

1.3 Stage not awake when ready rises at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

settle_full at ss_cold (1.7 V, -40 C) settled at +-0.631 V instead of
+-0.8 V, so the deck refused the step, and residue_all, residue_mismatch and
mode_switch missed at ss_cold for the same reason. The short wake benches show
the failure directly. On the cells of 8da7dfc, released from the power-down
operating point, the first conversion after ready was wrong at ss_cold:

::

   signoff sim signoff/towpath.toml wake_short_high wake_short_low --corner ss_cold

The figures of that run and of the same benches after the fix are given in
the table below (release to ready, and the first conversion's error).

================  ==========  ============  ==========  ============
Bench, ss_cold    Ready       Error         Ready       Error
                  8da7dfc     8da7dfc       fixed       fixed
================  ==========  ============  ==========  ============
wake_short_high   187.86 ns   138.1 mV      187.86 ns   0.005 mV
wake_short_low    162.86 ns   799.8 mV      162.86 ns   0.002 mV
================  ==========  ============  ==========  ============

wake_short_low was rerun by hand with the bias lines, vcmi, the tail node and
the first-stage outputs saved. vcmi starts from 0 V at release, and its
20 uA source charged its own 1 pF and both summing nodes at 3 to 5 mV/ns.
When ready rose, vcmi had reached 0.58 V of its 0.93 V, the tail node was at
0.2 mV with the input pair off, and both first-stage outputs sat at vdda.
When the CMFB precharge ended, both outputs fell to 0 V, and they were still
there when the first phase 2 rose. An earlier version of this entry blamed
the gate drive of the output PMOS devices, which the waveforms do not show.

The vbp, vbcp and vbcm branches of tp_bias now run at 40 uA instead of
10 uA, the vcmi source at 80 uA instead of 20 uA, and the vcmi reservoir was
cut from 1 pF to 0.5 pF. vcmi and every bias line then settle inside the wake
count. With the fix (11857e9), wake_short_high and wake_short_low are met at
all five corners (first conversion within 0.053 mV, ready at most 187.86 ns
after release), and settle_full at ss_cold settles in 12.46 ns to
+-0.7998 V. Both stay met at every corner with the changes of 1.5:

::

   signoff sim signoff/towpath.toml wake_short_high wake_short_low -j 2
   signoff sim signoff/towpath.toml settle_full --corner ss_cold

1.4 Held-phase-2 operating point lost at ss_cold and ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

loop_full at ss_cold and ss_hot, and loop_low at ss_cold, stopped with the
operating point's output 0.16 to 0.34 V from the transient at k = +1, and
the deck refused the point as it must. With ff_cold in full mode and tt and
ff_cold in low mode, six of the ten loop places gave no figure, and a run
took near 30 minutes (signoff run of commit 8da7dfc).

Each charge-held capacitor was closed at DC by a 1 Gohm resistor in series
with the transient's voltage, so any leakage into the held node moves it by
1 V per nA. The deck corrected each source by a secant step from repeated
operating points, which did not converge where several holds leak at once.
The noise deck's held phase 2 at ss_hot, rerun by hand with its holds left at
1 Gohm for the .op, shows it. Each bootstrap capacitor of a closed vcm switch
lost 19.8 mV (20 pA into its 1 Gohm path), the CMFB sense hold 7.3 mV and each
Cf 2.7 mV, and the outputs moved 6.9 mV and the summing nodes 4.3 mV from the
transient. The same point with the holds at 1 ohm is within 0.76 mV.

Each hold is now a source in series with an inductor and a resistor that
drops from 1 Gohm in the transient to 1 ohm for the held .op, so the
capacitor keeps its transient voltage whatever leaks into it, with no
iteration. The inductor (1 GH from the .op on) keeps the hold out of .ac and
.noise. loop_full and loop_low share benches/held.inc with the noise deck,
and ``signoff sim signoff/towpath.toml loop_full --corner tt`` now prints
every loop row in 1.5 minutes, with the held point within 0.19 mV of the
transient (84.1 dB, 0.040 %, 89.8 deg and 67.3 deg with the sizes of 1.9).
At ss_hot (2.5 minutes) it gives 72.8 dB, 0.144 %, 89.3 deg and 68.6 deg,
and at ff_hot (1.3 minutes) 81.3 dB, 0.057 %, 87.0 deg and 66.0 deg. The
other corners and the low-power deck are not yet measured (1.11).

1.5 Bootstrapped switch stress at ff_hot after power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

residue_full at ff_hot (1.9 V, 85 C) printed boot_vmax_rel = 1.0091
(1.917 V) on a3771ed:

::

   signoff sim signoff/towpath.toml residue_full --corner ff_hot --samples 0

The deck was rerun by hand with the worst point of every gate-terminal pair
printed, and with the outputs, the CMFB nodes and the switch internals saved
around the first phase 1 after release (pd falls at 75 ns). In power-down
the first-stage outputs float near 0 V, so the output PMOS devices are on and
both outputs rest at vdda, and vbcm was clamped to vdda. Every pair over vdd
was an open switch with its gate at vssa:

* At 86.6 ns the release of the bias lifted vbcm 10 mV above vdda, across the
  open CMFB switches that pass it (1.910 V).
* At 100.5 ns the gates of the precharge switches xprp and xprn, and at
  100.9 ns the gate of the output short xsho, dipped 11 and 19 mV below vssa
  as each switch began to close, with the outputs at vdda (1.911 and
  1.917 V). The falling gate of xtg is coupled onto the
  switch gate while the pull-down still holds it.

The vbcm clamp was removed from tp_bias, so vbcm floats up its diode in
power-down (1.59 V at ff_hot), and a 1 x 1 um MIM capacitor from on to the
switch gate in tp_bootsw cancels most of the turn-on dip (at most 3.3 mV is
left). The same command then printed 1.0031 (1.906 V). In that run the
precharge switch xprs pulls the CMFB sense node up from its power-down level
of 0.26 V towards vbcm, 0.24 V in the first 0.1 ns, and through Cs pushes
both outputs 5.7 mV above vdda while xsho is still open. That cause comes
from the outputs resting at vdda in power-down. The power-down current at
ff_hot stayed at 0.32 uA.

The third attempt is the wake-up state of the core described in 1.6, with
which no output rests at vdda. On 28edb11 the same command prints 0.9770 on
the extracted core and 0.9611 with ``--schematic``.

1.6 Outputs kicked above vdda at wake-up in low mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

residue_low at tt printed boot_vmax_rel = 1.291 (2.325 V), with the fixes
of 1.5 in place:

::

   signoff sim signoff/towpath.toml residue_low --corner tt

The pairs at fault are xsho, xprp and xprn, each open with its gate at vssa,
at 345 ns. The deck was rerun by hand to 450 ns with the core's nodes saved.
pd falls at 300 ns with both outputs at vdda, as in 1.5. About 36 ns later
the first-stage loads turn on while the input pair is still off (the summing
nodes float near 0 V until the first phase 1), so o1p and o1n rise from 0.34
and 0.46 V to 1.79 V within 6 ns. That turns the output PMOS devices off,
and the Miller capacitors carry the step onto the outputs, which rose to
2.32 V, held there by the drain junctions, and stayed above vdda for about
14 ns until the output loads pulled them to 0 V. The summing nodes followed
through Cf to -0.52 V. This is a real overstress of the switch gate oxide and
a forward-biased junction at every wake-up in low mode.

The cause lies in the power-down state of the amplifier core, not in
tp_bias or tp_bootsw. The first-stage outputs float in power-down, and the
summing nodes float until the first phase 1, so the outputs rest at vdda and
are then moved by whatever the bias does at release.

tp_core now takes sw_en, which is low in power-down and until the first
rising clk edge after release, when the switches first run. While it is low,
a PMOS from each output to its o1 diode-connects the output stage, and o1 is
sunk at twice the first-stage load current. The sink is mirrored from a load
replica on vbp, which is at vdda in power-down, so it draws nothing there and
wakes with the loads. No device of the change conducts while sw_en is high.
Two versions came first, each rerun by hand with the core's nodes saved:

* The diode connection alone printed 1.0118 (schematic). vbn2 was at
  0.49 V at the first phase 1, 100 ns after release, so the output loads
  sank almost nothing, and the first-stage loads had lifted o1 and the
  output together to vdda. At 401.3 ns Cf carried the rising summing nodes
  onto the outputs, which reached 1.866 V with the gate of xsho at 19 mV.
* A sink gated by vbcn printed 0.9997 (schematic, 107b072). vbcn wakes after
  vbp, and o1 and the outputs reached 1.7995 V at 369 ns before the sink
  took hold.

With the replica sink (28edb11) the figures below were measured. Each row is
``signoff sim signoff/towpath.toml BENCH --corner CORNER --samples 0`` on the
extracted core, or with ``--schematic`` where the table says so. The figures
before are from ab8f8de.

==============================  ===========  =========  ============
Bench, corner, figure           View         ab8f8de    28edb11
==============================  ===========  =========  ============
residue_full, ff_hot, stress    schematic    1.0023     0.9611
residue_full, ff_hot, stress    extracted    1.034      0.9770
residue_low, tt, stress         schematic    1.3219     0.9551
residue_low, tt, stress         extracted    1.34       1.0429
residue_low, ff_hot, stress     extracted    not run    0.9648
pd, ff_hot, i_ua                extracted    0.32       0.3209
==============================  ===========  =========  ============

residue_low at tt is met on the schematic but not on the extracted core, where
pre is slower. The hand rerun of the extracted deck at tt shows the wake-up
state as intended at the first clk edge (o1 at 0.867 V and the outputs at
1.315 V at 400 ns), but sw_en releases the ties within 0.5 ns, while pre takes
about 3 ns to rise. The summing nodes, having shared their charge with vcmi,
sit at 0.57 V and the input pair barely conducts, so the loads lift o1 by
0.9 V towards its phase-1 level of 1.77 V. Cc carries the step onto the outputs.
They pass vdda at 402.5 ns, as the precharge gates dip 65 mV below vssa on
starting to close (1.877 V from the gate of xprn to outn), and peak at 2.067 V
at 406 ns. The precharge switches and xsho are then still in their first step
with the gate near 1.42 V, so nothing holds the outputs until the boost near
410 ns. The ties must stay on until the precharge switches have closed, or o1
must wake nearer its phase-1 level. The same hand rerun with the gates of the
ties, xwe and xwo fed from sw_en through an ideal 200 kohm and 50 fF, a test
and not a design, printed 0.862, with outn peaking 6 mV above vdda at 411 ns,
after the switches had closed. A delayed release drawn in the core was not
done then.

The extracted figure before for residue_low is the one of the pending list
(f9a0266). residue_full at tt on the extracted core gives 1.526 mV and
4.0002 mW against 1.452 mV and 3.9982 mW on ab8f8de (3.8041 against 3.8033 mW
on the schematic), so power_full now misses by 0.2 uW. The added devices carry
no current while sw_en is high, and the cause of the 2 uW is not yet read from
waveforms. On the same commit wake gives 175.26 ns and 0.385 mV at tt,
wake_short_low 162.76 ns and 0.472 mV, and pd 0.0031 uA at tt.

The fourth attempt holds the ties past the closing of the switches. On
4c1ee53 the extracted core printed 1.2419 at ss_cold:

::

   signoff sim signoff/towpath.toml residue_low --corner ss_cold --samples 0

The deck was rerun by hand to 600 ns with the core's nodes saved. sw_en rises
at 400.5 ns and the ties let go at once. o1 rises from 0.60 to 1.65 V by
408 ns and the outputs from 1.39 V to 2.22 V at 407 ns. At 404.2 ns the gate
of xprn is still at -0.02 V with outn at 2.09 V, which is the figure. xsho
takes its first step at 403 ns and is boosted at 407 ns, the precharge
switches step at 405 ns and are boosted at 408 ns, and only then are the
outputs pulled back to vcm. The ties must therefore hold for about 8 ns after
sw_en at ss_cold, while phase 1 is held for three periods after sw_en
(150 ns in full mode).

tp_core now drives the gates of the ties, xwe and xwo from sw_late instead
of sw_en. An inverter feeds sw_en through a res_high_po resistor into a 1 pF
MIM capacitor, and a NOR of the inverted sw_en and the slow node, squared by
two inverters, gives sw_late. sw_late therefore rises well after sw_en and
falls with it, so power-down still engages the ties at once. The added gates
draw only leakage in operation and in power-down. A first version fed the RC
straight from sw_en, and in a hand run its charging current held the
sequencer's sw_en between 1.4 and 1.6 V for more than 40 ns at ss_cold, so
the RC is buffered.

The resistor was first drawn at 12 kohm (6ab691f). Hand reruns of the
extracted residue_low decks give the times below, counted from sw_en at half
supply. A switch counts as boosted when its gate passes 2.0 V (2.1 V at
ff_hot), and the ties let go when sw_late passes half supply. The 6 kohm
column is from the decks of ceae5c3 at ss_cold and tt, and at ff_hot from the
12 kohm deck with the resistor halved by hand.

=========  ============  =================  ============  ===========
Corner     xsho boosted  precharge boosted  Ties, 12 k    Ties, 6 k
=========  ============  =================  ============  ===========
ss_cold    5.4 ns        7.5 ns             20.2 ns       12.5 ns
tt         3.6 ns        4.7 ns             13.0 ns       8.1 ns
ff_hot     2.7 ns        3.9 ns             9.4 ns        6.1 ns
=========  ============  =================  ============  ===========

Until the ties let go, the output stages drive the outputs against the closed
precharge switches. With 12 kohm the outputs sat between 1.2 and 1.6 V for
13 ns at ss_cold, the bench's vcm source gave up to 1.6 mA (2.3 mA at
ff_hot), and after the release the outputs took 55 ns at ss_cold to come
within 20 mV of vcm. With 6 kohm they take 14 ns at ss_cold and 7 ns at
ff_hot, and the release still comes 4.9 and 2.2 ns after the precharge boost,
so the resistor was halved (ceae5c3). The ties no longer set the stress. In
the first 600 ns the largest pair at ss_cold is the gate of xsvn against sumn
at 404 ns (0.864 with 12 kohm, 0.873 with 6 kohm), and the whole run's 0.901
is set later, in the conversions.

The figures below are from ``signoff sim signoff/towpath.toml BENCH --corner
CORNER --samples 0`` on the extracted core of ceae5c3 (12 kohm on 6ab691f,
where the table gives them). The figures before come from the pending list
(f9a0266), from the command above on 4c1ee53, or from the README (CI run of
109342d), as the last column says.

================================  ==========  ==========  ==========  =======
Bench, corner, figure             Before      6ab691f     ceae5c3     Before
                                                                      from
================================  ==========  ==========  ==========  =======
residue_low, ss_cold, stress      1.2419      0.9023      0.9011      4c1ee53
residue_low, ss_hot, stress       1.119       0.9642      0.9642      f9a0266
residue_low, tt, stress           1.044       0.9096      0.9095      f9a0266
residue_low, ff_hot, stress       0.978       0.9781      0.9781      f9a0266
residue_low, ff_cold, stress      0.988       0.8409      0.8397      f9a0266
residue_low, ss_cold, err_mv      0.705       0.7009      0.7042      4c1ee53
residue_low, ss_cold, p_mw        0.7593      0.7582      0.7587      4c1ee53
residue_low, tt, p_mw             0.993       0.9919      0.9921      109342d
residue_full, ff_hot, stress      0.979       0.9698      0.9698      109342d
residue_full, tt, err_mv          0.57        0.5781      0.5649      109342d
residue_full, tt, p_mw            3.876       3.8738      3.8743      109342d
pd, ff_hot, i_ua                  0.32        0.3223      0.3223      109342d
================================  ==========  ==========  ==========  =======

The stress left at ss_hot, tt and ff_hot comes before the first clk edge, from
xsh1 against o1n while vbp wakes (0.9642 at 369 ns at ss_hot, 0.9096 at 363 ns
at tt), and the change does not move it. On ceae5c3 residue_low prints 0.8334,
0.6695, 1.7711 and 1.3897 mV at ss_hot, tt, ff_hot and ff_cold, and 0.8444,
1.2278 and 1.1231 mW at ss_hot, ff_hot and ff_cold. At tt wake gives 175.26 ns
and 0.126 mV, wake_short_low 162.76 ns and 0.0218 mV and wake_short_high
187.76 ns and 0.0352 mV. At ss_cold they give 175.36 ns and 0.3253 mV, 162.86
ns and 0.2339 mV, and 187.86 ns and 0.0833 mV. mode_switch at tt gives 1.2238
mV. ``signoff run signoff/tp_core.toml`` passes with 503 devices and 22 ports
matched and an area of 108,316 um2 (105,804 um2 before).

1.7 Compensation resistor refused by Magic DRC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rc shortened to l = 0.5 um for noise, ``signoff run
signoff/tp_core.toml --only drc,lvs`` failed Magic's rules at both Rc
(xhrpoly resistor width < 0.35 um), while KLayout found nothing. Magic reads
the res_high_po body as the poly-resistor marker less 0.08 um at each end,
where the contact heads begin, and extracts l as that body plus 0.16 um. A
0.5 um resistor therefore has a 0.34 um body in Magic, and no drawing of it
passes both DRC and LVS. Rc was set to l = 0.51 um in tp_ota2, which raises
its value by less than 1 %. The same command then passed DRC in both tools and
LVS with 474 devices and 21 ports matched.
1.8 Held-point decks stopped at t = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the shared held circuit (benches/held.inc) gave no
figure at tt. ``signoff sim signoff/towpath.toml loop_full --corner tt`` and
the noise deck at ss_hot stopped in three ways, each read from the run's
log and its saved nodes.

- With every switch open at t = 0, the transient's operating point failed
  (dynamic gmin, true gmin and source stepping), because the capacitor
  plates between open switches are held by leakage alone. The operating point
  is now taken with phase 2 closed, with gmin = 1e-14 and itl1 = 1000, and
  the sources step to their t = 0 values.
- The transient then stopped at t = 5.9e-18 s (timestep too small at node
  h3a, between the 1 Gohm hold resistor and its 1 GH inductor), and the decks
  went on to read a point near t = 0 with every switch open. The hold
  inductors are now 1 nH in the transient, and meas/held.inc sets them to
  1 GH before the held .op.
- The held .op put the gates of closed bootstrapped switches 0.45 to 4.8 V
  away from the transient, because the boost latch of tp_bootsw also has an
  open state at DC. Each closed switch's gate now has its own hold to its
  bottom plate.

1.9 Output noise of 612 uV at 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/towpath.toml noise --corner ss_hot`` on the first cut
(commit 4afe4d5, with the present noise deck) gave 612 uV in full mode and
571 uV in low-power mode against 500 uV. The deck's group readout (datasheet
5.1) put 473 uV in the input pair, 274 uV in the output stages, 205 uV in the
PMOS loads and 149 uV in Rc. Four attempts followed, the first two as hand
runs of the same held phase 2 at ss_hot with its holds set from estimates.

1. First-stage current and widths doubled and Cc raised to 1.2 pF: 549 uV.
   The input pair's thermal part fell by only 14 %, because Rc gives the
   first stage a gain of about gm1 Rc above the loop bandwidth, and that part
   grew with gm1.
2. Rc shortened from 646 to about 390 Ohm (l = 0.5 um), the output loads
   lengthened to l = 2 um (and their bias diode with them), Cc 1.35 pF:
   455 uV.
3. The sizes of attempt 2 in the deck at every corner: 447 and 450 uV at
   ss_hot, but 504 and 511 uV at ff_hot (missed).
4. Cc 1.5 pF: 490 and 495 uV at ff_hot (met).

The price is 0.72 mW more at tt in full mode and a slower stage. The
settle_full deck at ss_hot, rerun by hand with pd low from t = 0 so that the
bias is settled before the first conversion (see 1.10), settles in 17.5 ns
against 20 ns (14.1 ns for the first cut).

1.10 Stage asleep at the first conversion at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sizes of 1.9, ``signoff sim signoff/towpath.toml settle_full
--corner tt`` refused the step, with the output settled at +-0.556 V. The
deck rerun by hand with the bias and summing nodes saved showed pd falling
at 75 ns and ready rising at 250 ns, when vcmi had reached 0.58 V of its
0.94 V. The summing nodes were sampled at 0.79 V, and through the whole
phase 2 the tail node stayed at 40 mV with one output at 0 V. This is the
mechanism of review finding R4, now at tt as well, because the doubled input
pair and cascodes load vcmi and the bias lines more. The same deck with pd low
from t = 0 settles in 13.9 ns. The fix belongs to R4 (vcmi and the bias
settled within the wake count), and settle_full and every transient bench that
starts from power-down need it before these sizes can stand.

1.11 Low-power held point refused at ss_cold and ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Cc at 1.5 pF, ``signoff sim signoff/towpath.toml noise -j 2`` refused the
low-power phase-2 held point at ss_cold and ss_hot (both at 85 C), which was
0.36 V from the transient while the full-mode points and the low-power
phase-1 point were within 0.9 mV. With Cc at 1.35 pF the same point had
passed (0.04 mV). loop_low at tt showed the same in one of three points
(k = 0, tail node at 11 mV, so the .op found the state with the input pair
cut off), and every low-power .op there needed true gmin stepping, about a
minute each. A default gmin (1e-12) for the held .op gave the same 0.36 V.

Two one-sided pulls now lift the summing nodes while the tail node is below
0.1 V, which no working point reaches (0.19 to 0.34 V at k = +1 over the
corners measured). With them the same noise deck at ss_hot gives every held
point within 0.91 mV and 435 and 437 uV. loop_full at ff_cold still refused
its k = +1 point (0.12 V away, tail node at 61 mV), so the pulls are a partial
fix. loop_low at tt now gives every point (84.3 dB, 0.038 %, 76.5 deg and
56.7 deg), in 6.7 minutes because each of its twelve .op needs true gmin
stepping. loop_full at ff_cold and the other low-power corners stay open.

On the extracted core (commit a9c14e0, before the guides below), ``signoff
sim signoff/towpath.toml loop_full --corner ff_cold`` gave every point and
85.7 dB, 0.036 %, 85.4 deg and 62.1 deg, but took 14.3 minutes, because each
held .op needed true gmin stepping.

Before each held .op the loop decks now set eight guides to the transient's
values (benches/held_guide.inc) on sump, sumn, outp, outn, o1p, o1n, the tail
node and vtcm. A guide pulls only while its node is more than 50 mV from the
transient, so it carries no current at a point that matches it. With them,
loop_low at ss_cold gave every point within 0.21 mV and 83.3 dB, 0.043 %,
74.7 deg and 60.3 deg, in 7.6 minutes. loop_full at ss_cold and loop_low at
ss_hot still refused their k = +1 points (0.103 and 0.200 V away).

The ss_cold deck was rerun by hand, with the transient written out and the
guides turned off. At the end of the k = +1 segment the transient had outp at
0.120 V and outn at 0.919 V (tail node 0.132 V). The held .op put outp at
0.320 V, o1p at 1.36 V and the summing nodes 65 mV apart, with the first stage
driven to its limit. The start-up pull on outp acts below 0.35 V and is on in
every .op, so it fed 2.3 mA into outp at the held point. The decks now turn the
start-up pulls off before each held .op. loop_full at ss_cold then gave its
k = +1 point within 0.20 mV and its k = 0 point within 0.56 mV. loop_low at
ss_hot with the pulls off found no .op at k = +1 (gmin and source stepping
failed and the transient .op was still running after 7 minutes), so it was
stopped and stays open.

With both changes, loop_full at ss_cold gave every point within 0.83 mV and
68.9 dB, 0.229 %, 88.3 deg and 65.9 deg. The loop gain is 53.6 and 52.8 dB
at k = +1 and -1 against 70.1 dB at k = 0, because the low output sits near
0.12 V at full swing (outp at k = +1 in the hand run). The run
took 13.4 minutes, because every .ac solves the held point again with true
gmin stepping (fifteen .op in all), so the time limit of about 8 minutes is
not met at ss_cold or ff_cold.

loop_low at ff_hot and ff_cold with both changes held every point reached
within 0.34 mV (ff_hot k = +1 and 0, ff_cold k = +1). At ff_hot the k = +1
point gave 83.4 dB, 71.1 deg and 58.0 deg. Both runs were stopped after 14
and 8 minutes, before their last points, so neither printed its rows, and
loop_low at ss_cold has not been rerun with the pulls off.

In the next clean-clone CI run on the extracted core, loop_full reached the
30-minute time-out at tt, ss_hot and ff_hot and refused its held point at
ss_cold (1.05 mV) and ff_cold (64 mV), and loop_low printed only at ff_hot.

The guides were then replaced by a start at the transient. Every net of the
stage (830, listed from the cells by benches/gen_held_nodes.py) has a resistor
to a node of its own that carries only a nodeset. Before each held .op,
benches/held_start.inc sets every nodeset to its net's transient value and
every resistor from 1 Tohm to 1 ohm by alterparam, and reset rebuilds the
circuit. Newton's first iterations therefore hold every net at its transient
value, and once the nodesets are released those nodes carry no current, so
.op, .ac and .noise see the stage and its holds alone. The same reset sets
the start-up pulls to zero. The guides, held_guide.inc and the old nodeset
line are gone. A .if block that left the pulls out of the held circuit was
tried first, but with any .if in the deck ngspice also evaluated the kit's
unused models, whose parameters are not defined (crdlm5 and 44 more), and
the run stopped at once.

With the start pulls (commit 38a5023), every held .op and every .ac converged
by Newton alone, with no gmin or source stepping. Only the transient's own .op
still steps gmin at the cold corners and at ff_hot in low-power mode (52 s for
that .op alone at ss_cold). loop_full at tt, ss_hot, ff_cold and ff_hot and
loop_low at every corner printed all their rows.

loop_full at ss_cold still refused its k = -1 point, 1.05 mV from the
transient. The deck was rerun by hand with every net of the stage compared
with the transient. At the held instant both outputs were still falling,
outn by 0.92 mV in the last 2 ns, and the held .op put them 0.94 and
1.05 mV lower. The Cr plate ap was 38 mV from its held value and still
moving by 3.8 mV in 2 ns, and vbn2 was 8.1 mV below its DC value, so the
common mode had not settled 25 ns after the step. The loop_full segments
were lengthened to 40 ns (commit 1286cb8), and the same command then held
every point within 0.39 mV.

The figures below are the worst over the three points, each from ``signoff
sim signoff/towpath.toml BENCH --corner CORNER`` on the extracted core, with
loop_full at 40 ns segments.

=========  =======  =======  ======  ========  ========  =========
Bench      Corner   A0       GE      PM dm     PM cm     Run time
                    (dB)     (%)     (deg)     (deg)     (min:s)
=========  =======  =======  ======  ========  ========  =========
loop_full  tt       85.50    0.0349  91.24     69.23     3:23
loop_full  ss_cold  68.87    0.2306  93.32     71.17     5:40
loop_full  ss_hot   81.55    0.0532  90.78     71.21     3:05
loop_full  ff_cold  85.70    0.0357  91.54     67.54     6:36
loop_full  ff_hot   84.66    0.0398  88.56     67.47     3:49
loop_low   tt       83.34    0.0442  77.68     63.37     4:14
loop_low   ss_cold  82.52    0.0473  78.47     64.59     5:26
loop_low   ss_hot   80.81    0.0571  77.90     65.52     3:25
loop_low   ff_cold  84.77    0.0392  77.90     61.81     7:08
loop_low   ff_hot   82.74    0.0489  77.37     63.45     6:35
=========  =======  =======  ======  ========  ========  =========

A0 and the gain error of loop_full at ss_cold come from the k = +1 point,
with the low output near 0.12 V, as before. The noise deck shares the held
circuit, and ``signoff sim signoff/towpath.toml noise --corner ss_hot`` held
every point within 0.34 mV and gave 419.8 uV in full mode and 394.6 uV in
low-power mode, in 2:40.

The runs at the cold corners and loop_low at ff_hot still take longer than
5 minutes. Most of it is the transient's first .op: the same .op run alone
at ff_cold took 3269 Newton iterations, 1000 of them in the direct attempt
(itl1) and the rest in dynamic gmin stepping. That .op is not mended yet.

With the later design (Cu 200 fF, the compact switch drawing and the core's
wake-up devices, commit 109342d) the CI run (``.ci/run`` on a clean clone)
refused held points of loop_full at ss_cold, ss_hot and ff_cold, of loop_low
at ss_cold and ff_cold, and of noise at ff_hot and ff_cold. Each refused
point had needed gmin stepping, and the run printed it with the tail node
near 0 V (1e-7 to 3e-5 V) against 0.12 to 0.16 V in the transient, so the
stepped .op had ended in the state with the input pair cut off. The
summing-node lift of the transient's first .op (acting only while the tail
node is below 0.1 V) now also acts in every held .op (commit 47def17). With
it, ``signoff sim signoff/towpath.toml loop_full loop_low noise`` gave every
noise point (414.4 to 454.3 uV and 392.9 to 437.6 uV) and the loop rows at
ss_cold, ss_hot and ff_hot in both modes and at tt in low-power mode.
loop_full at ff_cold still refuses its k = 0 point: the .op failed Newton,
gmin and source stepping and its transient .op ended 0.61 V from the
transient, with a closed switch's gate 2.46 V off. loop_full at tt and
loop_low at ff_cold also fell back to the transient .op at k = 0 in that run
(it had held at tt in the CI run without the lift), so the lift can also
turn a Newton start that converged into one that does not. The loop decks
now try each held .op without the lift first and once more with it when the
point is refused; the noise deck keeps the lift on, as in the run above. In
``signoff sim signoff/towpath.toml loop_full loop_low`` on that change,
ss_cold, ss_hot and ff_hot print in both modes and loop_low at tt prints
after its k = 0 retry, while loop_full at tt and ff_cold and loop_low at
ff_cold refused their k = 0 points without the lift (0.90, 0.89 and 0.97 V
from the transient). With it, loop_full at ff_cold was refused again (0.61 V,
a closed switch's gate 2.46 V off), and loop_full at tt and loop_low at
ff_cold fell back to the transient .op. The held point's
Newton start therefore still fails at some places, and the cause has not been
read from waveforms yet; the loop rows stay pending.

In that run the transient .op of loop_full at tt (k = 0, with the lift)
failed outright, and meas/held.inc still passed the point: with no .op plot
every comparison line failed, left its maximum at 0 and printed 0 V. The
check now counts the comparisons it makes and refuses a point where any is
missing (tests/cases/meas_held_missing.sp, which the old check passed). No
other run named above met this case: no other log holds a failed transient
.op or a missing vector.

The held point was then rebuilt as a small-signal analysis about the
transient's state. Every net of the stage has a pin to ground, a resistor,
a source and an inductor in series (benches/gen_held_nodes.py). In the
transient the resistor is 1e15 ohm. Before a held .op, benches/held_start.inc
sets each source to its net's transient voltage, each resistor to 1 ohm and
each inductor to 1 GH, so the .op is the transient's state and Newton has
nothing to find, while from 1 kHz up each pin is above 6 Tohm and noiseless.
The capacitor holds, the nodeset pulls, the retry with the lift and the lift
in the held .op are gone. Because the pins would also hold a state that is
still moving, meas/held.inc now refuses a point where a watched node moved by
1 mV or more in the 5 ns before it (tests/cases/meas_held_drift_*.sp). Its
check of each closed switch's gate against its input, which the pins made a
second test of the same thing, was replaced by a comparison of every pinned
net with the transient at 1 mV (tests/cases/meas_held_pin_*.sp).

Two first versions failed, each seen in the run's log. With the inductor
between the pin's resistor and its source, the transient's first .op had not
ended after 5 minutes at tt, and the same deck with ngspice alone ended it
in 24 s once the inductor was moved to the ground side. With the 1 Gohm
paths across the charge-held capacitors and boosted gates removed, the same
.op put the summing nodes at 68 V, and loop_full at tt ended its k = +1
segment at -0.436 V instead of -0.8 V, still moving 5.1 mV in 5 ns, which
the drift check refused. Those paths stay as bleeds in the transient and
open to 1e15 ohm for a held .op.

With the pins, ``signoff sim signoff/towpath.toml BENCH --corner CORNER`` on
the extracted core printed every row at every corner. The table gives the
worst over the three points of each run.

=========  =======  =======  ======  ========  ========  =========  ========
Bench      Corner   A0       GE      PM dm     PM cm     Drift      Run time
                    (dB)     (%)     (deg)     (deg)     (mV)       (s)
=========  =======  =======  ======  ========  ========  =========  ========
loop_full  tt       86.63    0.0288  90.32     62.43     0.099      107
loop_full  ss_cold  85.38    0.0327  93.61     63.01     0.351      137
loop_full  ss_hot   84.01    0.0380  90.17     64.67     0.087      104
loop_full  ff_cold  86.37    0.0308  90.40     61.27     0.133      175
loop_full  ff_hot   85.20    0.0349  87.31     61.11     0.130      107
loop_low   tt       84.02    0.0385  75.74     56.90     0.157      116
loop_low   ss_cold  83.10    0.0420  76.81     59.04     0.138      145
loop_low   ss_hot   81.44    0.0504  76.17     59.36     0.102      111
loop_low   ff_cold  85.52    0.0335  75.81     55.00     0.093      157
loop_low   ff_hot   83.49    0.0420  75.29     56.60     0.139      156
=========  =======  =======  ======  ========  ========  =========  ========

The noise deck on the same held circuit printed 414.6 to 454.4 uV in full
mode and 392.5 to 437.2 uV in low-power mode. In the CI run of commit d6369d9
(.ci/run on a clean clone, with the core's tie release of section 1.6), every
loop and noise row printed at every corner and met its limit, the worst being
84.0 dB, 0.038 %, 87.3 deg and 61.1 deg in full mode, 81.4 dB, 0.050 %,
75.2 deg and 54.9 deg in low-power mode, and 453.9 and 437.6 uV.

1.12 Full-mode settling of 24.75 ns at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the noise sizes of 1.9 drawn and extracted, ``signoff sim
signoff/towpath.toml settle_full --corner ss_cold`` gave 24.75 ns against
20 ns (18.52 ns at tt). The deck was rerun by hand with the first-stage
outputs, the tail node, the summing nodes and the CMFB nodes saved. After the
step at 375.1 ns the output falling towards 0.55 V (outn) is the slow side.
o1n rises by 0.67 V in 6 ns and turns its output PMOS off, so outn is pulled
down by its 400 uA load alone, while the first-stage load current of the
off side (about 220 to 260 uA, from Cc and the o1n slope) flows through Cc
into outn against it. outn falls at 37 to 55 mV/ns while outp rises at 100
to 200 mV/ns, so the output common mode climbs to 1.22 V and the loop slews
for about 10 ns. At the end of the slew the output overshoots by 306 mV and
the common mode drops to 0.70 V. The summing nodes follow it through Cf, the
tail node falls from 0.12 to 0.08 V, and with the tail devices in triode the
last 270 mV settle with a time constant near 2.4 ns.

Three attempts followed, each figure from the extracted core.

1. Output PMOS widened to 240 um and output loads to 90/2 (600 uA, the
   whole second stage scaled by 1.5): noise at ff_hot 514.6 and 476.5 uV
   (full mode missed), and settle_full at ss_cold refused the step with both
   outputs at 0 V. The hand rerun showed vbn2 still at 0.74 V of its 0.90 V
   when the first conversion began (0.86 V before), because its 10 uA diode
   now drives 1.5 times the gate area. The outputs fell to 0 V, the summing
   nodes followed to 0.67 and 0.80 V, and the tail node stayed at 16 mV with
   the input pair off. The same sizes with Cc 1.7 pF failed in the same way.
2. The sizes of attempt 1, the vbn2 branch of tp_bias at 15 uA (the ratio to
   the output loads kept at 40) and Cc 1.7 pF: settle_full at ss_cold
   20.17 ns, noise at ff_hot 496.6 and 463.4 uV, settle_full at tt
   17.55 ns, settle_low at ss_cold 61.35 ns, and power_full at tt 3.998 mW
   (``residue_full --corner tt --samples 0``). DRC and LVS pass
   (``signoff run signoff/tp_core.toml --only drc,lvs``). The hand rerun
   shows the slew over by 7 ns, with the output common mode at most 1.07 V
   and no overshoot. The last 100 mV then decay with a time constant near
   2.6 ns, which is the closed loop's own (gm1 over Cc, times the feedback
   factor of about 0.13), so the 1 mV point is reached 12 ns later.
3. The sizes of attempt 2 with Cc 1.67 pF: settle_full at ss_cold
   19.75 ns (met), noise at ff_hot 498.4 and 465.5 uV (met, 1.6 uV to
   spare in full mode), settle_full at tt 17.21 ns and settle_low at ss_cold
   60.82 ns. power_full at tt is 3.998 mW. DRC and LVS pass. At ss_hot,
   however, ``signoff sim signoff/towpath.toml settle_full --corner ss_hot``
   gives 22.57 ns, so settle_full still misses there. Its hand rerun shows
   the slew over by 7 ns, as at ss_cold, and then a linear decay with a time
   constant near 2.9 ns from 220 mV, because gm1 is lower at 85 C. The
   linear part alone takes about 15.5 ns.

Attempt 3 meets every other row checked, but with almost nothing to spare.
Power is at its limit and the full-mode noise is set by Cc, so any further
gain in settling needs a cheaper slew or a larger feedback factor, not more
current.

4. Cu and Cf raised from 150 to 200 fF and Cc lowered to 1.55 pF. In a
   Miller stage the integrated output noise goes as 1/(F Cc) and the linear
   settling time constant as Cc/(F gm1), so a larger feedback factor F pays
   for both. With Cu at 200 fF the input pair's gate capacitance is a
   smaller share of the summing node, and the noise fell enough to give back
   part of Cc. On the schematic of commit ab8f8de plus this change:
   ``signoff sim signoff/towpath.toml settle_full --corner ss_hot --samples
   0 --schematic`` gives 19.00 ns (21.35 ns before; Cu at 200 fF with Cc
   kept at 1.67 pF gave 20.55 ns, and Cu at 250 fF with Cc 1.67 pF gave
   20.06 ns), settle_full at tt, ss_cold, ff_hot and ff_cold 10.99 to
   16.78 ns, settle_low 27.60 to 45.25 ns, noise at ff_hot 489.7 and
   461.9 uV, noise at ss_hot 447.4 and 412.4 uV, and residue_full at tt
   0.15 mV and 3.80 mW. The extracted figures come from the sign-off run.

1.13 Residue error of 74 mV at ss_cold from the drawn switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted core of commit ab8f8de, ``signoff sim signoff/towpath.toml
residue_full --corner ss_cold --samples 0`` gave 74.0 mV against 3.5 mV (0.92
mV with ``--schematic``), and the same at ss_hot gave 95.9 mV. ``signoff sim
signoff/towpath.toml wake --corner ss_cold`` gave 26.1 mV against 1 mV. The
ss_cold deck was rerun by hand with the phase-1 output short (xsho) saved. The
short must bring outp and outn together within phase 1, because the difference
left is sampled on Cf and appears in the next residue. Over the seven
conversions its gate stood at 1.36 V from 2 ns after p1 rose, the delayed
enable d rose 7.2 to 7.3 ns after p1 (the cell is sized for about 1.3 ns at
ss), and the gate then reached only 1.74 to 1.86 V. The outputs were still 14
to 86 mV apart when p1 fell. Every internal net of each drawn tp_bootsw
carried 18 to 36 fF of wiring against 1 to 2 fF in the schematic, because the
drawing put all NMOS of a switch in one group and the PMOS in two others, with
met1 bars across each group and a met3 track across the whole cell for every
net. The delay chain, whose MIM loads are about 2 fF, was therefore several
times slower, and the well of the top-plate PMOS (about 96 um2 at 0.12 fF/um2)
added about 12 fF to the boosted node.

tp_bootsw was redrawn as one group, with the NMOS row under the PMOS row of
the same gates in signal order. Every bar of a net shares one met2 riser
inside the group, so a net leaves the group once. Each PMOS well covers only
its diffusion and an n-tap at each end, and the small capacitors, the main
switch and the bootstrap capacitor are lifted to the channel. In tp_cmfb the
refresh capacitors sit beside their switches, the sense node stays in one row,
and vtcm has a free track on each side.

The wiring of the switch's nets in the extracted core (fF, every instance
alike) changed as follows.

=======  ======  =====  =======  ======  =====
Net      Before  After  Net      Before  After
=======  ======  =====  =======  ======  =====
bot      36.1    23.3   n1       24.9    8.8
gate     35.3    10.9   qg       23.2    4.6
top      33.9    24.9   xg       22.7    3.4
n2       32.1    8.8    dd       21.2    5.0
db       30.1    7.4    late     20.5    5.8
d        30.1    8.2    wpd      19.7    4.9
wg       25.2    5.9    gdn      17.6    9.4
=======  ======  =====  =======  ======  =====

Of top and bot, 9.0 fF is the fringe between the MIM plates as drawn by the
common MIM cell (8.9 fF before). The four CMFB refresh plates now carry 34 to
41 fF (35 to 149 fF before), the sense node 77 fF (109) and vtcm 122 fF
(224). The core is 103,920 um2 (114,020 before) with 3,917 fF of wiring
(5,862 before). ``signoff run signoff/tp_core.toml`` passes, with DRC and LVS
clean, both faults caught and 89.0 to 89.9 dB of open-loop gain.

On the redrawn core (commit b778a6f) residue_full gives 1.04 mV at ss_cold and
1.45 mV at ss_hot, and wake at ss_cold gives 0.25 mV (the commands above). The
hand rerun at ss_cold shows the gate at 1.51 V within 1 ns, d rising 3.1 to
3.3 ns after p1, the gate at 2.17 to 2.27 V at the end of phase 1 and the
outputs within 0.4 mV of each other when p1 falls. The delay nets still carry
6 to 9 fF and top and bot about 24 fF, so step 2 still starts about 2 ns later
than the cell is sized for.

1.14 Model block deck latched with its outputs at 0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first block deck of the model bench (tp_core and tp_bias with the
phase-2 capacitor network, ``signoff sim signoff/towpath.toml model --corner
tt``) closed its loop at DC through noiseless 1 Gohm paths, one across each
Cf and one from each summing node to vcmi. Its .op, printed in full, put both
outputs at 0.8 uV and both summing nodes at 0.469 V, half of vcmi, so the
input pair was cut off and the loop gain read -145 dB at 10 kHz. The DC path
from the outputs carries their common mode onto the summing nodes, and the
state with the outputs low and the input pair off holds itself.

The DC loop is now closed by a servo that sets each summing node to vcmi
plus half the output difference, which acts on the difference alone. The
same deck then gives 87.7 dB of open-loop gain, 89.8 MHz and 90.0 deg at
tt, against 88.8 MHz and 90.5 deg for the whole stage's held k = 0 point.

1.15 Model block transients stopped at their first step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the servo and the CMFB sense holds in series with 1 GH, as in core_ol,
the transient of the block deck stopped with "timestep too small" at its
first step (1e-16 s) at tt, and with 1 kohm added in series at ss_hot
(an output PMOS body), ss_cold in low-power mode (vbcp) and at 30 ns at
ff_hot (the hold node). The runs stopped before any waveform could be
read, so the cause was not found. The holds and the servo are now noiseless
1 Gohm resistors: with about 1.2 pF on a summing node and 60 fF on a sense
capacitor they act below 130 Hz and 3 kHz, far below the loop's crossover,
and the .ac figures moved by less than 0.01 % (67.448 against 67.451 MHz of
crossover at ss_hot). Every corner's transient then ran.

1.16 Model wake-up deck woke with its input pair cut off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wake-up deck released bias_pd with phase 2 held and the sense
capacitors at their awake charge. The waveforms of the tt run, saved with
the supply current, the outputs, the summing nodes and the bias lines, show
the outputs at vdda in power-down, kicked to 2.33 V as the output stages'
bias came up at 88 ns, then falling through 1 V at 178 ns while Cf pulled
the summing nodes to -0.23 V. The core then rested with both outputs at 0 V
and 0.33 mA of supply current against 1.94 mA. The wake count never shows
this state, because it holds phase 1 with the outputs precharged to vcm and
the summing nodes at vcmi.

The deck now holds the outputs at vcm, the sense net at vbcm and the summing
nodes at vcmi through 1 kohm, as the precharge and sampling switches do in
the wake count. Its supply current at tt then rises smoothly, with vbn2 (the
output loads' bias) the slowest line at about 40 ns, and reaches 1.94 mA at
300 ns. The wake-up measure first took the first crossings of 50 % and 90 %
of the final current, and in low-power mode it gave t_wake = 0.09 ns and
tau_wake = 35 ps at ff_cold, because the current at the release already
exceeds half its small final value. It now takes the last times at which the
current is 50 % and 10 % away from its final value, and a test case with a
5 mA spike at the release keeps the known answer. The deck runs 600 ns in
full mode and 2.4 us in low-power mode, because vbn2 is still rising at
300 ns.

1.17 Model settling 16.4 % fast in low-power mode at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench in the CI run of commit a0b090f gave the 1 mV settling
times below (model against transistors, ns). The cold corners miss the 15 %
of model_settle in low-power mode, and every other place is within 11 %.

=======  =============  ==============
Corner   Full mode      Low-power mode
=======  =============  ==============
tt       14.48 / 14.75  35.95 / 40.36
ss_cold  16.76 / 16.02  50.07 / 59.44
ss_hot   19.00 / 19.65  47.40 / 46.83
ff_hot   12.34 / 12.62  27.49 / 28.65
ff_cold  11.04 / 10.77  29.20 / 34.92
=======  =============  ==============

The tt low-power step of settle_low, rerun with the output saved, slews at
0.072 V/ns until it is 74 mV from its final value (22 ns after the edge),
overshoots by 75 mV at 25 ns and rings down by one e-fold in about 3.4 ns,
1.1 mV at 40 ns. The model leaves its slew 0.39 V from the final value
(sr/wu) and approaches without overshoot, 0.13 mV at 40 ns. The core block
deck at ss_cold, rerun with its output saved, overshoots by 158 mV after the
same step, so the overshoot comes from the core and its load, not from the
switches or the clock. The attempts below ran the model, and two variants of it made for the
purpose, with the parameters of ``signoff sim signoff/towpath.toml model
-j 5`` on commit 8c2cfbe, which equal the CI run's at tt, ss_cold, ss_hot
and ff_hot (that run gave no ff_cold figure, its transistor deck killed with
exit 137 while fifteen ngspice runs shared the machine):

1. Slew limit on the Miller integrator (the model as it stands): worst
   15.8 % at ss_cold in low-power mode, and 16.4 % at ff_cold in the CI run.
2. Slew limit on the output instead, so the integrator winds up while the
   output slews: 17.98 ns at tt in full mode (+22 %) and 107.2 ns at
   ss_cold in low-power mode (+80 %).
3. Both limits, the integrator's at K times the output's: worst +27.8 %
   (ss_hot, low) for K = 1.5, +38.6 % for K = 2 and +56 % for K = 3.

No fixed ratio of the two limits follows the corners, so the first form
stays and model_settle stays in signoff/pending. The overshoot suggests an
output stage whose gain falls as it slews, which a block deck of the output
stage's current during the step would give.
