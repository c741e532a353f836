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
capacitors Cu and one feedback capacitor Cf = Cu = 150 fF a side. In phase 1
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
and pd cuts the reference and clamps every bias gate to its off rail.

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
     - power-down, asserted high, released on a falling clk edge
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
within about 0.7 ns of the next rising clk edge. The residue is valid at the
fall of phase 2, where the next stage samples it.

3.2 Decision timing
~~~~~~~~~~~~~~~~~~~

The decisions must be valid 0.5 ns after clk falls. tp_sc latches them from
the rising edge of clk, before phase 2 falls, until clk falls again, so a
sub-ADC may change its decisions anywhere in phase 1, including on the rising
edge of clk.

3.3 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

pd asserts asynchronously. It cuts the reference, opens every switch and
drops ready, and every bootstrap capacitor then charges for the whole
power-down. The clock may stop while pd is high. pd must be released on a
falling clk edge. The first rising edge after the release starts a count of
three periods that holds phase 1 with the common-mode loop precharged. The
precharge ends one period before ready rises.

3.4 Mode changes
~~~~~~~~~~~~~~~~

mode is sampled on a rising clk edge and reaches the bias at the next rising
edge, where ready drops and the wake count runs again. clk must run at 5 MHz
from before low current starts (the second rising edge after mode rises)
until ready has dropped on leaving low-power mode. A wake from power-down with
mode already high takes one period more than in full mode.

4. Characteristics
------------------

CHARACTERISTICS_TABLE
