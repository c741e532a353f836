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
the deck refused the point as it must. At ss_cold an earlier version of the
deck showed a second solution with the input pair cut off, and the output
there cannot reach -0.8 V in transient either (1.3). The cause at ss_hot is
not established. The phase margins at these corners are therefore not
measured yet.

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
from the outputs resting at vdda in power-down and is not mended yet
(see 1.6). The power-down current at ff_hot stayed at 0.32 uA.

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
are then moved by whatever the bias does at release. The core needs a held
state from power-down until the first phase 1, with neither the outputs nor
the first-stage outputs at a rail that an open switch faces, and that change
belongs with tp_core and its layout. It is not made yet.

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
