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
on its capacitors and settled near 0.3 V, which kept the sense PMOS on. Its
diode then held the CMFB part of the tail on, and the first stage pulled the
output PMOS gates low. A cascode PMOS was added under the sense device, with
its gate on vbcp, which power-down clamps to vdda. The CMFB current is now
cut with the rest of the bias.

1.2 Power-down current of 10.6 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CMFB cut, the pd bench at ff_hot still drew 10.6 uA. Each
bootstrapped switch leaked 260 nA with its control low, almost all of it
through off PMOS devices of L = 0.15 um, each leaking about 32 nA at ff and
85 C (1.9 nA at L = 0.18 um and 6 pA at 0.25 um). Every PMOS logic device in
tp_bootsw, tp_sc, tp_clkgen, tp_cmfb and tp_bias was moved to L = 0.18 um,
except the refp switches, whose leakage is drawn from refp and whose
resistance sets an in-loop pole. The bench then read 0.32 uA, and the phase
generator still met its widths at ss_hot (phase 2 at 22.68 ns).

1.3 Stage not awake when ready rises at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

settle_full at ss_cold (1.7 V, -40 C) settled at +-0.631 V instead of
+-0.8 V, and residue_all, residue_mismatch and mode_switch missed there too.
On the cells of 8da7dfc the first conversion after ready at ss_cold was off
by 138.1 mV in wake_short_high and 799.8 mV in wake_short_low. A hand rerun
of wake_short_low showed vcmi rising from 0 V at release, its 20 uA source
charging its own 1 pF and both summing nodes. At ready vcmi had reached
0.58 V of its 0.93 V with the input pair off, and both first-stage outputs
fell to 0 V when the CMFB precharge ended. The vbp, vbcp and vbcm branches of
tp_bias now run at 40 uA instead of 10 uA and the vcmi source at 80 uA, with
its reservoir cut to 0.5 pF. On 11857e9 both benches are met at all five
corners (first conversion within 0.053 mV), settle_full at ss_cold settles
in 12.46 ns to +-0.7998 V, and both stay met with the changes of 1.5.

1.4 Held-phase-2 operating point lost at ss_cold and ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the signoff run of 8da7dfc, six of the ten loop places gave no figure and
the run took near 30 minutes. At k = +1 the operating point's output was 0.16
to 0.34 V from the transient, and the deck refused it as it must. Each
charge-held capacitor was closed at DC by 1 Gohm in series with the
transient's voltage, so 1 nA of leakage moved it by 1 V, and the secant
correction of the sources did not converge where several holds leak at once.
In a hand rerun of the noise deck at ss_hot, 20 pA moved each bootstrap
capacitor of a closed vcm switch by 19.8 mV. Each hold is now a source in
series with an inductor (1 GH from the .op on) and a resistor that drops from
1 Gohm to 1 ohm for the held .op. With the sizes of 1.9, loop_full at tt then
held its point within 0.19 mV and gave 84.1 dB, 0.040 %, 89.8 deg and
67.3 deg in 1.5 minutes. The other places are covered in 1.11.

1.5 Bootstrapped switch stress at ff_hot after power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

residue_full at ff_hot (1.9 V, 85 C) printed boot_vmax_rel = 1.0091
(1.917 V) on a3771ed. Both outputs rested at vdda in power-down, and a hand
rerun around the first phase 1 after release showed every pair over vdd to
be an open switch with its gate at vssa. vbcm, clamped to vdda in power-down,
rose 10 mV above vdda at the release of the bias, across the open CMFB
switches. The falling gate of xtg coupled the gates of xprp, xprn and xsho
11 to 19 mV below vssa as each began to close. The vbcm clamp was removed
from tp_bias, and a 1 x 1 um MIM capacitor from on to the switch gate in
tp_bootsw cancels most of the dip, which gave 1.0031 (1.906 V). The sense
node's precharge switch xprs still pushed both outputs 5.7 mV above vdda
through Cs, and the wake-up state of 1.6 removes the cause. On 28edb11 the
same bench prints 0.9770 on the extracted core and 0.9611 on the schematic.

1.6 Outputs kicked above vdda at wake-up in low mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fixes of 1.5, residue_low at tt printed boot_vmax_rel = 1.291
(2.325 V). About 36 ns after pd fell, with both outputs at vdda and the
input pair still off, the first-stage loads lifted o1p and o1n to 1.79 V.
The Miller capacitors carried the outputs up to 2.32 V, above vdda for about
14 ns. tp_core now takes sw_en, low until the first clk edge after release.
While it is low each output stage is tied as a diode to its o1, which is
sunk at twice the first-stage load current from a load replica on vbp. Of
four versions, the third released the ties with sw_en and still gave 1.0429
at tt (28edb11) and 1.2419 at ss_cold (4c1ee53) on the extracted core, as
the outputs passed vdda before the precharge switches closed. The kept one
releases them by sw_late, sw_en delayed through 6 kohm and 1 pF. On ceae5c3
residue_low prints 0.9011 at ss_cold and 0.8397 to 0.9781 over the corners.

1.7 Compensation resistor refused by Magic DRC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rc shortened to l = 0.5 um for noise, ``signoff run
signoff/tp_core.toml --only drc,lvs`` failed Magic's rules at both Rc
(xhrpoly resistor width < 0.35 um), while KLayout found nothing. Magic reads
the res_high_po body as the poly-resistor marker less 0.08 um at each end,
where the contact heads begin, and extracts l as that body plus 0.16 um. A
0.5 um resistor therefore has a 0.34 um body in Magic, and no drawing of it
passes both DRC and LVS. Rc was set to l = 0.51 um in tp_ota2, which raises
its value by less than 1 %. The same command then passed DRC in both tools
and LVS with 474 devices and 21 ports matched.

1.8 Held-point decks stopped at t = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first benches/held.inc gave no figure in loop_full at tt or in the noise
deck at ss_hot, for three causes read from the logs and saved nodes. With
every switch open at t = 0 the transient's operating point failed, because
the plates between open switches are held by leakage alone. It is now taken
with phase 2 closed, gmin = 1e-14 and itl1 = 1000, and the sources step to
their t = 0 values. The transient then stopped at 5.9e-18 s (timestep too
small at h3a, between a 1 Gohm hold and its 1 GH inductor), so the hold
inductors are now 1 nH in the transient and meas/held.inc sets them to 1 GH
before the held .op. That .op put the gates of closed bootstrapped switches
0.45 to 4.8 V from the transient, because the boost latch of tp_bootsw also
has an open state at DC. Each closed switch's gate now has its own hold to
its bottom plate.

1.9 Output noise of 612 uV at 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first cut (4afe4d5), noise at ss_hot gave 612 uV in full mode and
571 uV in low-power mode against 500 uV. The deck's group readout (datasheet
5.1) put 473 uV in the input pair, 274 uV in the output stages, 205 uV in the
PMOS loads and 149 uV in Rc. Doubling the first-stage current and widths gave
only 549 uV, because Rc lifts the first stage's gain above the loop bandwidth
to about gm1 Rc. Rc was therefore shortened from 646 to about 390 ohm
(l = 0.5 um) and the output loads lengthened to l = 2 um. Of four attempts,
Cc at 1.35 pF gave 447 and 450 uV at ss_hot but 504 and 511 uV at ff_hot,
and the kept Cc of 1.5 pF gives 490 and 495 uV at ff_hot. The price is
0.72 mW more at tt in full mode. settle_full at ss_hot, rerun by hand with pd
low from t = 0 so that the bias is settled (1.10), settles in 17.5 ns against
20 ns (14.1 ns for the first cut).

1.10 Stage asleep at the first conversion at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sizes of 1.9, settle_full at tt refused the step, with the output
settled at +-0.556 V. A hand rerun showed pd falling at 75 ns and ready
rising at 250 ns, when vcmi had reached 0.58 V of its 0.94 V. The summing
nodes were sampled at 0.79 V, and through the whole phase 2 the tail node
stayed at 40 mV with one output at 0 V. This is the mechanism of review
finding R4, now at tt as well, because the doubled input pair and cascodes
load vcmi and the bias lines more. The same deck with pd low from t = 0
settles in 13.9 ns. The fix belongs to R4 (vcmi and the bias settled within
the wake count), and every transient bench that starts from power-down needs
it before these sizes can stand.

1.11 Low-power held point refused at ss_cold and ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Cc at 1.5 pF the noise deck refused the low-power held phase 2 at
ss_cold and ss_hot, 0.36 V from the transient, and loop_low at tt its k = 0
point, where the held .op, reached only by gmin stepping, had cut the input
pair off (tail node at 11 mV). Every net of the stage now has a pin, open in
the transient, that for a held .op is a source at the net's transient
voltage in series with 1 ohm and 1 GH. The .op is then the transient's state
and each pin is above 6 Tohm and noiseless from 1 kHz up. meas/held.inc
refuses a point with a comparison missing, a watched node moving 1 mV or
more in the 5 ns before it, or a pinned net 1 mV or more from the transient.
In the CI run of d6369d9 every loop and noise row met at every corner, at
worst 84.0 dB, 0.038 %, 87.3 deg and 61.1 deg in full mode, 81.4 dB,
0.050 %, 75.2 deg and 54.9 deg in low-power mode, and 453.9 and 437.6 uV.

1.12 Full-mode settling of 24.75 ns at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the noise sizes of 1.9 drawn and extracted, settle_full at ss_cold gave
24.75 ns against 20 ns. In a hand rerun o1n turned its output PMOS off, and
the falling outn was pulled down by its 400 uA load alone against about 220
to 260 uA of first-stage load current through Cc. The loop slewed for 10 ns
and overshot by 306 mV, and the last 270 mV settled with the tail devices in
triode. Of four attempts, a second stage 1.5 times larger with its bias
branch (vbn2) at 15 uA and Cc at 1.67 pF met 19.75 ns at ss_cold but gave
22.57 ns at ss_hot. The kept one also raises Cu and Cf from 150 to 200 fF
and lowers Cc to 1.55 pF, because the output noise goes as 1/(F Cc) and the
settling time constant as Cc/(F gm1). On the schematic of ab8f8de plus this
change settle_full gives 19.00 ns at ss_hot (21.35 ns before) and noise at
ff_hot 489.7 and 461.9 uV. The extracted figures come from the sign-off run.

1.13 Residue error of 74 mV at ss_cold from the drawn switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted core of ab8f8de, residue_full gave 74.0 mV at ss_cold
against 3.5 mV (0.92 mV on the schematic) and 95.9 mV at ss_hot, and wake at
ss_cold 26.1 mV against 1 mV. A hand rerun showed the delayed enable of the
output short xsho rising 7.2 to 7.3 ns after p1, where the cell is sized for
about 1.3 ns. Its gate reached only 1.74 to 1.86 V, and the outputs were
still 14 to 86 mV apart when p1 fell. Every internal net of the drawn
tp_bootsw carried 18 to 36 fF of wiring against 1 to 2 fF in the schematic,
because its NMOS and PMOS sat in separate groups with a met3 track across the
cell for every net. tp_bootsw was redrawn as one group, its NMOS row under
the PMOS row of the same gates in signal order, and the refresh capacitors
of tp_cmfb were moved beside their switches. On b778a6f residue_full gives
1.04 mV at ss_cold and 1.45 mV at ss_hot, and wake 0.25 mV at ss_cold.

1.14 Model block deck latched with its outputs at 0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first block deck of the model bench (tp_core and tp_bias with the
phase-2 capacitor network, ``signoff sim signoff/towpath.toml model --corner
tt``) closed its loop at DC through noiseless 1 Gohm paths, one across each
Cf and one from each summing node to vcmi. Its .op put both outputs at
0.8 uV and both summing nodes at 0.469 V, half of vcmi, so the input pair
was cut off and the loop gain read -145 dB at 10 kHz. The DC path carries
the output common mode onto the summing nodes, and the state with the
outputs low and the input pair off holds itself. The DC loop is now closed
by a servo that sets each summing node to vcmi plus half the output
difference, which acts on the difference alone. The same deck then gives
87.7 dB of open-loop gain, 89.8 MHz and 90.0 deg at tt, against 88.8 MHz
and 90.5 deg for the whole stage's held k = 0 point.

1.15 Model block transients stopped at their first step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the servo and the CMFB sense holds in series with 1 GH, as in core_ol,
the transient of the block deck stopped with "timestep too small" at its
first step (1e-16 s) at tt. With 1 kohm added in series it stopped at
ss_hot (an output PMOS body), at ss_cold in low-power mode (vbcp) and at
30 ns at ff_hot (the hold node). The runs stopped before any waveform could
be read, so the cause was not found. The holds and the servo are now
noiseless 1 Gohm resistors. With about 1.2 pF on a summing node and 60 fF on
a sense capacitor they act below 130 Hz and 3 kHz, far below the loop's
crossover, and the .ac figures moved by less than 0.01 % (67.448 against
67.451 MHz of crossover at ss_hot). Every corner's transient then ran.

1.16 Model wake-up deck woke with its input pair cut off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wake-up deck released bias_pd with phase 2 held. At tt the outputs
rose from vdda to 2.33 V at 88 ns and fell to 0 V, Cf pulled the summing
nodes to -0.23 V, and the core rested there drawing 0.33 mA against 1.94 mA.
The wake count never shows this state, because it holds phase 1 with the
outputs precharged to vcm. The deck now holds the outputs at vcm, the sense
net at vbcm and the summing nodes at vcmi through 1 kohm, and its supply
current at tt rises smoothly to 1.94 mA at 300 ns. The wake-up measure took
the first crossings of 50 % and 90 % of the final current, which gave
t_wake = 0.09 ns at ff_cold in low-power mode, where the current at release
already exceeds half its final value. It now takes the last times at which
the current is 50 % and 10 % away from its final value. The deck runs 600 ns
in full mode and 2.4 us in low-power mode, where vbn2 still rises at 300 ns.

1.17 Model settling 16.4 % fast in low-power mode at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of a0b090f the model settled to 1 mV in low-power mode in
29.20 ns against 34.92 ns for the transistors at ff_cold (16.4 % fast) and
50.07 against 59.44 ns at ss_cold (15.8 %), over the 15 % of model_settle.
Every other place is within 11 %. At tt the transistor step slews until
74 mV from its final value, overshoots by 75 mV and rings down by one e-fold
in about 3.4 ns, while the model leaves its slew 0.39 V out (sr/wu) with no
overshoot. The core block deck at ss_cold overshoots by 158 mV after the
same step, so the overshoot comes from the core and its load. Three forms
were run with the model parameters of 8c2cfbe, which equal the CI run's at
every corner but ff_cold, where that run gave no figure. The slew limit on
the Miller integrator, as the model stands, gives 15.8 % at ss_cold and
16.4 % at ff_cold in the CI run. A limit on the output instead gives +22 % at
tt in full mode (17.98 ns) and +80 % at ss_cold in low-power mode (107.2 ns).
Both limits, the integrator's at K times the output's, give +27.8 % at worst
(ss_hot, low) for K = 1.5, +38.6 % for K = 2 and +56 % for K = 3. No fixed
ratio follows the corners, so the first form and the pending row stay.

1.18 Bootstrapped switch pairs beyond vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: on deeea99 the off cascode xwc's source nw floated up with the boosted
wg, to 2.82 V (boot_pair_max_rel 1.567 at tt). Fix: PMOS from vdd hold ng and
nw while each pull-down is released. Left (1.156 to 1.253 in CI): input edges
coupled through gate-drain overlaps onto logic nodes of a few fF. Attempts
beyond the fix, rerun by hand on 037f6d3: (2) a 0.1 ns largest step in place
of 1 ns, where one step had taken p1e and late together and left the NOR node
gm at 2.25 V for a phase: 1.202 to 1.139 at ff_cold, 1.156 to 1.103 at tt;
the row keeps the 1 ns step, whose figure is higher. (3) bootsw_unit at
ff_cold, nw 2.025 V (gear 2.013 V, so physical): ideal 5 fF on gm, fm, ng,
nw, qg and dd gave 1.987 V, 20 fF 2.104 V (worst moved to xd2p and xxn1,
boost delay 0.70 to 0.89 ns). Not kept; the row stays pending.

1.19 Decisions taken after the rising clk edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With each decision valid only from 0.5 ns after clk falls to the next rising
edge, where it resets, residue_full at tt on the cells of deeea99 gave
25.97 mV: the tp_sc latches close three inverters after clk rises, so the
reset reached the reference switches before phase 2 fell. Each decision now
passes four inverters of L = 0.5 um (0.46 to 0.82 ns) ahead of its latch,
longer than the clock's path, and the same bench gave 0.61 mV. settle_full,
which steps a decision in a held phase 2, now times each step from the
reference switches' gate drive. Timed from the decision input as before it
read 20.59 ns at ss_hot, 0.82 ns of it the new input delay and about 0.4 ns
the select logic.

1.20 Settling refused under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling measure refused a step whose final value lay more than 10 mV from
+-0.8 V, its guard against a clipped output. A mismatch offset moves both
finals the same way, so at ss_hot three of eight samples (seed 31337) were
refused (finals 0.8167 and -0.7835 V). The measure now takes out the common
offset of the finals and refuses a final left more than 10 mV from its
target, which a clipped output still fails. Each step settles to its own
final value. make settle-mismatch on 8ebfd10 measured all eight samples:
18.81 to 20.67 ns against 20 ns, and on 9796cab 18.76 to 20.08 ns, with the
same sample (seed 313370003) over both times.

1.21 Output common mode 150 mV over vcm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

residue_full at tt on deeea99, rerun with the sense node and the refresh
plates saved, read the output common mode 14 to 147 mV over vcm, still rising
at the eighth conversion. The bootstrapped switches that set the sense-side
refresh plates to vbcm left about 4 fC on each plate every cycle, which the
refresh balanced with the common mode. They and the sense precharge are now
minimum transmission gates. The common mode then sat 45 to 62 mV under vcm,
because the tail's fixed part runs under ratio at its low drain voltage
(0.115 V at ff_cold), and the vbcm replica now runs over its share (52 against
40 uA in full mode, 11 against 10 uA in low mode). More, or a sense device
twice as wide, made a low-power wake's precharge drive the outputs up until
residue_low clipped at ss_hot, so out_cm_full (ff_cold) and out_cm_low
(ss_hot) stay open until the precharge is biased (R16).

1.22 Settling of 20.41 ns back onto vcm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

settle_full moved only unit 0 between refp and refn, so none of its steps
waited for a vcm switch. With steps onto vcm and off it added (units 0 and 1
between the references and vcm, -0.2 V input), settle_full at ss_hot on the
cells of ae03fd2 gave 20.41 ns for the step back onto vcm against 18.73 to
19.23 ns for the others. Rerun by hand with the plates saved, bn0 stayed at
1.33 to 1.38 V for the first 1.3 ns after selc0 rose: until its boost the
vcm switch's gate sits near 1.55 V with its source at vcm, and the NMOS is
off. bp0, coming up from refn, rose only to 0.76 V in that time. Each vcm
switch now has a plain transmission gate beside it (PMOS 12/0.15 um on
selcb, NMOS 8/0.15 um on selc, select driver 4/2 um), which the boosted NMOS
finishes. The same step took 19.85 ns with a 4 um PMOS alone, 19.63 ns with
8 um, 19.48 ns with 16 um, 19.39 ns with 8 um and a 4 um NMOS, and 19.29 ns
with the gate kept. With every tp_bootsw taken from the extraction of its
drawn cell (tp_bootsw drawn alone by layout/tp_core.py and listed with its
layout in a copy of signoff/towpath.toml, outside CI), it took 22.89 ns
before and 19.54 ns after. settle_low at ss_hot moved from 42.36 to 44.92 ns,
because its held phase 2 now starts with the output common mode at 0.90 V
rather than 1.12 V. With the gates on them the bottom plates rest at 0.31 V
in power-down rather than 0.18 V, the summing nodes are kicked less at the
release, and the precharge then holds the outputs at vcm where before they
stayed at 1.19 V. residue_low's output common mode at ss_hot fell from 124
to 7 mV with it. The precharge is still unbiased (R16).
