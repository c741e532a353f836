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
the deck refused the point as it must. At ss_cold an earlier version of the
deck showed a second solution with the input pair cut off, and the output
there cannot reach -0.8 V in transient either (1.3). The cause at ss_hot is
not established. The phase margins at these corners are therefore not
measured yet.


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
