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

1.3 Output swing short of 0.8 V at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

settle_full at ss_cold (1.7 V, -40 C) settled at +-0.631 V instead of
+-0.8 V, so the deck refused the step. The PMOS output device needs about
1.15 V of gate drive at ss_cold for its current density, which puts the
first-stage outputs near 0.55 V and leaves the output stage no room to reach
1.3 V on one side while the other reaches 0.5 V. This is not mended in the
first cut. The rows that need +-0.8 V at ss_cold are listed as unmet, and the
output stage's headroom (a wider PMOS at lower density, or a lower output
common mode) is the next step.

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
transient (84.1 dB, 0.040 %, 89.8 deg and 67.3 deg with the sizes of 1.6).
At ss_hot (2.5 minutes) it gives 72.8 dB, 0.144 %, 89.3 deg and 68.6 deg,
and at ff_hot (1.3 minutes) 81.3 dB, 0.057 %, 87.0 deg and 66.0 deg. The
other corners and the low-power deck are not yet measured (1.8).

1.5 Held-point decks stopped at t = 0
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

1.6 Output noise of 612 uV at 85 C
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
bias is settled before the first conversion (see 1.7), settles in 17.5 ns
against 20 ns (14.1 ns for the first cut).

1.7 Stage asleep at the first conversion at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sizes of 1.6, ``signoff sim signoff/towpath.toml settle_full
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

1.8 Low-power held point refused at ss_cold and ss_hot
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
