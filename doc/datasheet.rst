.. ==============================================================================
.. datasheet.rst  Towpath-MDAC x4 residue stage datasheet
.. ==============================================================================

Towpath-MDAC x4 residue stage
=============================

1. Description
--------------

Towpath-MDAC is the first x4 residue stage of a 10-bit pipeline ADC on SKY130,
built from 1.8 V devices (nfet_01v8, pfet_01v8), MIM capacitors
(cap_mim_m3_1) and high-resistance poly (res_high_po). A two-stage fully
differential amplifier closes a gain-4 loop around four unit sampling
capacitors Cu and one feedback capacitor Cf = Cu = 200 fF a side. In phase 1
the unit capacitors sample the input while the summing nodes sit at vcmi, and
both the first-stage outputs and the outputs are shorted. In phase 2 each unit
capacitor moves to refp, refn or vcm as the sub-ADC decision for it says, and
the stage delivers

    Vres = 4 Vin - k Vref,   k = sum of d_i,   d_i in {-1, 0, +1},   Vref = refp - refn = 0.8 V

to the next stage's sampling capacitors (300 fF a side). The first stage is a
telescopic cascode with an NMOS input pair and a tail split into a fixed part
and a part driven by a switched-capacitor common-mode loop. Each output has a
PMOS common-source stage with an NMOS current-source load and Miller Rc-Cc
compensation. A mode pin divides every current by four for 5 MS/s operation,
and pd cuts the reference and clamps every bias gate to its off rail. A
synthesised sequencer brings the stage from power-down to a ready flag, and a
real-number model of the closed loop (section 6) stands in for the
transistors in logic simulation and in records too long for SPICE.

2. Ports
--------

The top level (cells/towpath_mdac.spice) has the ports below. Logic levels
are those of vddd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 1.7 to 1.9 V
     - amplifier, bias, capacitor network
   * - vddd, vssd
     - supply
     - same as vdda
     - sequencer, clock generator, switch drivers
   * - inp, inn
     - in
     - 0.9 V +- 0.4 V
     - differential input
   * - refp, refn, vcm
     - in
     - 1.3, 0.5, 0.9 V
     - reference levels from the converter's buffer
   * - iref
     - in
     - 20 uA
     - reference current, sunk by the stage
   * - clk
     - in
     - logic
     - sample clock, 20 or 5 MHz, 50 % duty, phase 1 while high
   * - pd
     - in
     - logic
     - power-down, asserted high, released on a falling clk edge. pd must be
       high while the supplies come up, because it is the sequencer's only
       reset.
   * - mode
     - in
     - logic
     - low-power mode when high
   * - dec_up0..3, dec_dn0..3
     - in
     - logic
     - decision of each unit capacitor: refp, refn, or vcm when neither
   * - outp, outn
     - out
     - 0.9 V +- 0.4 V
     - residue
   * - ready
     - out
     - logic
     - stage settled and usable

3. Operation
------------

3.1 Conversion
~~~~~~~~~~~~~~

Phase 1 runs while clk is high. Its early copy opens the summing-node
switches about 0.4 ns before the input switches open, so the sample is taken
on the bottom plates. Phase 2 rises at least 1 ns after clk falls and falls
within about 0.7 ns of the next rising clk edge. The residue is specified
0.3 ns before phase 2 falls. At the fall itself the opening switches already
move the output by several millivolts, so the next stage must take its sample
by then, on an early phase as this stage does.

The settling benches hold phase 2 after one conversion of a -0.2 V input and
step the output four times between -0.8 V and +0.8 V: unit 0 from refp to
refn, units 0 and 1 back onto vcm, the same units from vcm to refn, and unit
0 from refn to refp. Each step is timed from the gate drive of the switch
that closes, and the settling time is that of the slowest step. The figures
below show the output after each step, with the error from its final value
against the 1 mV band.

.. figure:: settle_full.png

   Full mode: settling after each of the four 1.6 V steps, from
   ``make plots`` (bench settle_full, tt, tp_core extracted with capacitance
   only, other blocks schematic; the commit is printed under the plot).

.. figure:: settle_low.png

   Low-power mode: the same steps, from ``make plots`` (bench settle_low, tt,
   extracted tp_core).

3.2 Decision timing
~~~~~~~~~~~~~~~~~~~

tp_sc takes the sub-ADC's decisions into latches that are transparent while
clk is low and hold from its rising edge until clk falls again. Each decision
reaches its latch through four slow inverters, a longer path than the latch
clock's, so a latch holds the value that was driven before clk rose. A
sub-ADC may therefore change its decisions anywhere in phase 1, including on
the rising edge of clk. The decisions must meet the timing below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Edge
   * - Set-up: decisions valid
     - 0.5 ns after
     - falling edge of clk
   * - Hold: decisions may change from
     - 0 ns after
     - rising edge of clk

Phase 2 rises at least 1 ns after clk falls (row clk_decision_setup), and the
decisions reach the reference switches before it. residue_full and
residue_low drive each decision only inside this window, from 0.5 ns after
clk falls until the next rising edge, where it resets to 0, so every residue
row at every corner covers both times.

3.3 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

pd asserts asynchronously. It cuts the reference, opens every switch and
drops ready, and every bootstrap capacitor then charges for the whole
power-down. The power-down current of section 4 holds with clk stopped, at
either level. A running clock draws more. pd must be high while the supplies
come up, because it is the sequencer's only reset. pd must be released on a
falling clk edge. The first rising edge after the release starts a count of
three periods that holds phase 1 with the common-mode loop precharged. The
precharge ends one period before ready rises.

From power-down until shortly after that first rising edge, tp_core holds
its own wake-up state: a PMOS from each output to its first-stage output ties
each output stage as a diode, and a sink mirrored from a copy of the
first-stage load pulls the first-stage outputs down at twice the load
current. The outputs therefore rest near 1.3 V rather than at vdda, and no
open switch faces a node kicked past a rail when the bias wakes. The state is
held by sw_late, the sequencer's sw_en delayed on its rise through 6 kohm and
1 pF (about 12.5 ns at ss_cold and 8 ns at tt), so the boosted precharge
switches and the output short close first. sw_late falls with sw_en. The sink
draws nothing in power-down, because its reference sits on vbp, and nothing of
the wake-up state conducts once sw_late is high. Until then the tied output
stages drive the outputs against the closed precharge switches, which draws
up to 1.6 mA (2.3 mA at ff_hot) from the vcm reference for those few
nanoseconds of each wake-up.

.. figure:: wake.png

   Wake-up from zero bias in full mode: pd, ready and the output, with the
   release-to-ready time and the first and fourth conversions' read points,
   from ``make plots`` (bench wake, tt, extracted tp_core).

3.4 Mode changes
~~~~~~~~~~~~~~~~

mode is sampled on a rising clk edge and reaches the bias at the next rising
edge, where ready drops and the wake count runs again. clk must run at 5 MHz
from before low current starts (the second rising edge after mode rises)
until ready has dropped on leaving low-power mode. A wake from power-down with
mode already high takes one period more than in full mode.

4. Characteristics
------------------

The stage is judged by the sign-off command at the five corners of section 8.
The table below gives each row of the specification and of the project at
every corner. The open-loop gain A0 is read at 10 kHz and lies under the DC
gain in low-power mode. A row that stands in signoff/pending is still open
and says so in the README. The noise rows are estimates from .noise of the
held phase 2, because ngspice has no periodic noise analysis and its devices
are silent in transient.

.. include:: characteristics.rst

The loop gains behind the stability rows are shown below at the held k = 0
point (zero output), where the margins are within a degree of the worst
point of the row.

.. figure:: loop_full.png

   Full mode: differential and common-mode return ratios with their
   crossovers and phase margins, from ``make plots`` (bench loop_full, held
   k = 0 point, tt, extracted tp_core).

.. figure:: loop_low.png

   Low-power mode: the same, from ``make plots`` (bench loop_low, held k = 0
   point, tt, extracted tp_core).

5. Blocks
---------

Each block is one SPICE subcircuit in cells/. The main sizes are listed
below, with the reason for each beside its device in the cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Main sizes
   * - tp_ota1
     - telescopic NMOS-input first stage, split tail
     - input pair 96/0.25 um (gm about 5 mS), tail 560 uA fixed and
       about 240 uA from the CMFB
   * - tp_ota2
     - PMOS common-source output stages, NMOS loads, Miller Rc-Cc
     - 240/0.25 um PMOS at about 600 uA a side, NMOS loads 90/2 um,
       Cc 1.55 pF (MIM), Rc about 390 Ohm (res_high_po)
   * - tp_cmfb
     - switched-capacitor common-mode loop on the tail
     - Cs 60 fF, Cr 15 fF, sense PMOS 13.8/0.5 um with a cascode that
       power-down cuts, 1:8 mirror into the tail; the sense-side refresh plates and the sense
       precharge switch through minimum transmission gates
   * - tp_core
     - tp_ota1, tp_ota2, tp_cmfb and both phase-1 shorts
     - output and first-stage shorts are bootstrapped; wake-up ties
       8/0.18 um PMOS and a first-stage output sink on sw_en
   * - tp_bias
     - ratioed cascode bias from iref, mode /4, power-down clamps
     - 40 uA vbp and vbcp branches, a vbcm replica at 52 uA in full mode and
       11 uA in low-power mode, and an 80 uA vcmi source, so every line
       settles inside the wake count; vcmi from an input replica over a tail
       replica
   * - tp_bootsw
     - bootstrapped NMOS switch, closed in two steps
     - 6/0.15 um switch, 200 fF bootstrap capacitor, boost after about 1 ns
   * - tp_sc
     - unit capacitors, Cf, sampling and reference switches, decision
       latches
     - Cu = Cf = 200 fF MIM units, refp PMOS 26/0.15 um, refn NMOS 8/0.15 um,
       vcm through a bootstrapped switch with a 12/0.15 um PMOS and an
       8/0.15 um NMOS beside it, four 0.42/0.5 um inverters ahead of each
       decision latch
   * - tp_clkgen
     - non-overlapping phases, early phase 1, latch clock
     - 72 transistors
   * - tp_seq
     - wake-up and mode sequencer, sky130_fd_sc_hd
     - 8 registers, 26 cells

By the ratios of its mirrors the stage draws about 2.27 mA in full mode
(4.09 mW at 1.8 V). The tail's fixed part and the output stages' loads run
about 5 % under their ratios at their low drain voltages, so the supply power
at tt is 3.867 mW in the clean-clone CI run of fba438e. The margin of the
full-mode power row rests on those mirrors running under ratio.

5.1 Noise budget
~~~~~~~~~~~~~~~~

The table below gives each device group's integrated output noise in the held
phase 2 at k = 0, from ``signoff sim signoff/towpath.toml noise --corner
ss_hot --schematic`` (85 C), for the first cut (commit 4afe4d5) and for the
present sizes (commit f2e9414). Groups add as squares. The switches are the
main devices of the bootstrapped switches, and the CMFB group holds its sense
devices and phase-2 gates.

.. list-table::
   :header-rows: 1

   * - Group
     - First cut, full
     - First cut, low power
     - Present, full
   * - input pair
     - 473 uV
     - 453 uV
     - 337 uV
   * - PMOS loads
     - 205 uV
     - 219 uV
     - 135 uV
   * - cascodes
     - 66 uV
     - 34 uV
     - 49 uV
   * - output stages
     - 274 uV
     - 244 uV
     - 204 uV
   * - Rc
     - 149 uV
     - 100 uV
     - 131 uV
   * - CMFB
     - 13 uV
     - 17 uV
     - 11 uV
   * - switches
     - 82 uV
     - 48 uV
     - 80 uV
   * - tail and the rest
     - 3 uV
     - 2 uV
     - 3 uV
   * - total
     - 612 uV
     - 571 uV
     - 447 uV

With the present sizes the low-power mode gives 412 uV at ss_hot on the
schematic. The figures of the sign-off run, on the extracted core, are in
section 4.

The input pair's noise is about 40 % flicker and 60 % thermal at ss_hot. In a
Miller stage the output noise does not fall as 1/Cc when gm1 rises with Cc,
because Rc lifts the first stage's gain above the loop bandwidth to about
gm1 Rc. Rc was therefore shortened to about 1/gm2 when Cc went to 1.5 pF and
the first-stage current was doubled, and the output loads were lengthened to
halve their gm. Cu and Cf were then raised to 200 fF, which raises the
feedback factor F; the output noise goes as 1/(F Cc) and the settling time
constant as Cc/(F gm1), so Cc came down to 1.55 pF and both gained (design
failures, section 1.12).

5.2 Headroom of the first stage at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold (1.7 V, -40 C) the output PMOS needs about 1.15 V of gate drive,
so the first-stage outputs sit near 0.55 V rather than the 0.8 V of the first
plan, and the telescopic stack below them must fit in that. The table below
gives the operating point of the first stage in the held phase 2, with the
summing nodes at vcmi and the outputs at zero differential, from the core_ol
deck at ss_cold on the schematic of commit 022e1db
(``signoff sim benches/crossings.toml core_ol --corner ss_cold --schematic``,
rerun by hand with the devices' operating points printed). The margin is
Vds less Vdsat as the model reports them.

.. list-table::
   :header-rows: 1

   * - Device
     - Node voltages
     - Vds
     - Vdsat
     - Margin
   * - tail (xtf)
     - tail 0.121 V
     - 0.121 V
     - 0.104 V
     - 17 mV
   * - input pair (xinp)
     - drain 0.309 V, gate 0.941 V
     - 0.188 V
     - 0.072 V
     - 116 mV
   * - NMOS cascode (xcnp)
     - gate 1.226 V, drain 0.568 V
     - 0.257 V
     - 0.095 V
     - 162 mV
   * - PMOS cascode (xcpp)
     - gate 0.124 V
     - 0.852 V
     - 0.185 V
     - 667 mV
   * - PMOS load (xlp)
     - gate 0.413 V, drain 1.421 V
     - 0.278 V
     - 0.197 V
     - 80 mV

The first-stage output therefore sits at 0.568 V, and the stack below it
holds the tail, pair and cascode in saturation with 17 mV of margin left at
the tail. The tail is the device that leaves saturation first as the summing
nodes fall. The same run gives 89.2 dB of open-loop gain and a unity-gain
frequency of 1363 MHz with the phase-2 load.

6. Real-number model
--------------------

model/tp_stage.sv is a real-number SystemVerilog model of the closed-loop
stage. With y the output of the Miller integrator, v the differential output
and vt = 4 vin - k vref the ideal residue, it integrates

    dy/dt = a (wu (vt - v) - (wu / T0) y),   limited to +sr_up and -sr_dn,
    dv/dt = a p2 (y - v),

in 5 ps steps during phase 2, where T0 = A0 F is the loop gain at DC, so the
output settles to vt T0 / (1 + T0) with the static gain error. A0 is read at
10 kHz and lies under the DC gain in low-power mode. wu and p2 are the
two-pole loop with the measured crossover fu and phase margin pm
(p2 = wc tan(pm), wu = wc (1 + (wc / p2)^2)^0.5, pm taken as at most 89 deg).
After bias_pd falls, the bias share a is 0 for t_wake and then approaches 1
as 1 - exp(-t / tau_wake). Phase 1 samples vin and resets y and v, and each
phase 2 adds one output noise sample of rms vn from a seeded generator.

The model bench (benches/model_bench.sh) takes every parameter at each
corner from block decks of tp_core and tp_bias (extracted tp_core): A0, F,
fu, pm and the noise from the held phase 2 with its capacitor network
(Tian probes and .noise), the slew rates from the 20 % to 60 % slope of
1.6 V steps of the same block, and t_wake and tau_wake from its supply
current after a release from power-down, with the outputs and summing
nodes held as the wake count holds them. The model then runs the two
output steps of settle_full and settle_low (it has no switches, so the
benches' other two steps would settle alike), its output is measured by the
same 1 mV settling measure, and the transistors of settle_full and
settle_low, all four steps, run at the same corner. The table below gives the parameters and both settling
times at every corner.

.. include:: model_parameters.rst

The sequencer testbench runs tp_seq around the model (section 8), and
``make model-records`` runs the model over the whole input range and a long
record of conversions at one corner, outside CI, and writes them to the
Towpath-MDAC real-number model records. The
model holds no common mode, so the common-mode loop and its precharge are
judged on the transistors alone.

7. Layout of tp_core
--------------------

tp_core (tp_ota1, tp_ota2, tp_cmfb and the phase-1 shorts with their
bootstrapped switches) is drawn by layout/tp_core.py, a klayout.db script
that takes every device size from the cells, so a resized cell is redrawn by
``make layout``. The input pair is common-centroid over two rows,
interdigitated ABBA with dummy fingers at both ends. The PMOS loads and both
cascode pairs follow the same pattern. Cc and the CMFB sense capacitors are
arrays of four MIM units, and every transistor group of the amplifier sits
in its own guard ring. Each bootstrapped switch is one compact group, its
NMOS row under the PMOS row of the same gates in signal order, so that every
internal net is wired inside the group (design failures, section 1.13). The
groups are placed in rows with the wiring in met3 channels between them, and
every port is labelled on metal in the top cell.

.. figure:: tp_core_layout.png

   tp_core as drawn by layout/tp_core.py, written by ``make layout-png``
   (which ``make plots`` runs).

The drawn core's figures below come from ``signoff run signoff/tp_core.toml``
in the clean-clone CI run of commit fba438e.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic (full rules) and KLayout (kit deck)
     - no violation in either
   * - LVS, netgen
     - 371 devices and 22 ports match
   * - Area
     - 110,201 um2
   * - Extracted wiring capacitance
     - 3,972 fF
   * - Open-loop gain and unity-gain frequency, extracted, phase-2 load
     - 89.2 to 90.1 dB and 727 to 825 MHz over tt, ss_cold and ff_hot

8. Verification
---------------

Every figure in sections 4 and 6 comes from the sign-off command's run of the
configurations signoff/towpath.toml and signoff/tp_core.toml at the five
corners of the specification: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C),
ss_hot (1.7 V, 85 C), ff_hot (1.9 V, 85 C) and ff_cold (1.9 V, -40 C).
Every deck that holds tp_core simulates its extracted netlist (capacitance
only), and the other blocks their schematics. Mismatch samples use fixed
seeds. The measurements that the project writes (benches/meas) are tested
against signals with known answers by tests/run_cases.sh, and the sequencer
by its self-checking Icarus testbench.

The sequencer testbench drives the real-number model of the stage
(model/tp_stage.sv) through a model of the phase generator, with a new seeded
input between -0.8 and +0.8 V and its ideal decision sum in every conversion.
It runs on the RTL and on the synthesised gate netlist, and checks that:

- ready rises within 250 ns of every release of pd at 20 MHz (five clock
  periods at 5 MHz),
- the residue of every conversion taken with ready high is within 1 mV of
  4 Vin - k Vref plus the model's own noise sample at the fall of phase 2,
- clk runs at 5 MHz in every phase in which low current is selected,
- no output is unknown after reset with the clock stopped.

A release followed by a new pd or a mode change before ready rises fails
only if ready was already late, because the wake count starts again.

Four planted faults are run by the sign-off command on a copy of the
project. One shortens a device of the NMOS cascode bias in tp_bias, which the
core's open-loop gain row must catch. Another wires one input-pair finger's
gate to the other side in the layout script, which LVS must catch. The third
draws the diode that sets the output stages' current at twice its width, so
the output stages run at half their current and the slew rate that the model
takes falls, which settle_full must catch. The fourth ends the sequencer's
common-mode precharge at the edge where ready rises instead of one period
before it, which the sequencer bench's row must catch. In the CI run of
commit fba438e every fault was caught: settle_full gave 22.4 to 40.3 ns
against 20 ns with the output stages at half current, and the sequencer
bench counted 213 failed checks with the early release.

The corner crossings (slow and cold, fast and hot at 1.7 V, passives against
transistors) are run once outside CI by ``make crossings`` and recorded in
the Towpath-MDAC corner crossings. That record was rerun on commit 1eb9021,
whose cells and benches are those of fba438e: every run ended cleanly and
every row printed at a crossing was met (49 row lines). bootsw_unit, which no
row gates there, prints its largest terminal pair at 1.06 to 1.10 times vdd,
as the boot_pairs row finds at the corners (pending).

Settling over mismatch is recorded outside CI by ``make settle-mismatch``,
which runs settle_full at ss_hot over eight fixed-seed samples (ngspice seeds
313370001 to 313370008) and writes the Towpath-MDAC settling over mismatch
record, misses included. On commit 1eb9021 the samples settled in 18.90 to
20.21 ns (mean 19.36 ns) against 19.29 ns without mismatch, the step back
onto vcm the slowest in seven of them. One sample (seed 313370003) took
20.21 ns and misses the 20 ns limit, so the finding stays open in
signoff/pending. After a precharge with the bias on, as after every
mode change, the output common mode starts high and some mismatch samples at
ss_hot settle far beyond 20 ns.

Every part of the specification is built. The rows still open are listed in
signoff/pending with their reasons and in the README.
