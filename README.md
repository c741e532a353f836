# Towpath-MDAC

Towpath-MDAC is the ×4 residue amplifier of the first stage of a 10-bit
pipeline ADC on SKY130 (sky130A, 1.8 V devices). A two-stage fully
differential amplifier, with a telescopic-cascode NMOS-input first stage and
PMOS common-source output stages with Miller Rc–Cc compensation, closes a
gain-4 loop around four unit sampling capacitors and one feedback capacitor a
side. It delivers Vres = 4·Vin − k·Vref to the next stage's sampling
capacitors at 20 MS/s in full mode, or at 5 MS/s with every current divided by
four in low-power mode. A switched-capacitor common-mode loop acts on the first
stage's tail, a ratioed cascode bias takes a 20 µA reference, and a
SystemVerilog sequencer brings the stage from power-down to a ready flag.

## Block diagram

```
             inp inn        refp refn vcm          clk   pd  mode
               |  |            |    |   |            |    |    |
          +----v--v------------v----v---v--+     +---v----v----v---+
          | tp_sc  4 Cu + Cf a side,       |     | tp_seq (logic)  |
          | bootstrapped switches,         |<-+  +--+----+-----+---+
          | decision latches  dec_up/dn    |  |     |    |     | ready
          +-----+-----------------+--------+  |  +--v----v--+  |
           sump |            sumn |           +--+ tp_clkgen |  |
          +-----v-----------------v--------+     +-----------+  |
          | tp_core                        |                    |
          |  tp_ota1  telescopic, split    |<----- vbn vbcn --+ |
          |           tail                 |       vbcp vbp   | |
          |  tp_ota2  PMOS CS, Miller Rc-Cc|       vbn2 vbcm  | |
          |  tp_cmfb  SC CMFB on the tail  |       vcmi       | |
          |  phase-1 shorts                |  +---------------+-+-+
          +-----+-----------------+--------+  | tp_bias  iref in,  |
           outp |            outn |           | mode /4, pd cut    |
                v                 v           +--------------------+
```

## Results

Every figure below comes from one signoff run of commit 798ffde, 2026-12-25, schematic, at the five corners
of the specification (tt, ss_cold, ss_hot, ff_hot, ff_cold). No layout is
drawn yet and the real-number model is not built, so no figure comes from an
extracted layout or from the model. Rows marked unmet stand in
`signoff/pending` with their reasons.

| Row | Limit | Result | Status |
|---|---|---|---|
| Residue error, full mode, tt (residue_tt) | ≤ 3.5 mV | 0.11 mV, 2.44 mW | met |
| Residue error, every corner (residue_all) | ≤ 3.5 mV | 0.11 to 0.49 mV; 703 mV at ss_cold | unmet at ss_cold |
| Residue error, 8 mismatch samples (residue_mismatch) | ≤ 3.5 mV | ≤ 2.0 mV at tt; up to 712 mV at ss_cold | unmet at ss_cold |
| Settling, full mode (settle_full) | ≤ 20 ns | 7.8 to 14.1 ns; output short of 0.8 V at ss_cold | unmet at ss_cold |
| Settling, low-power mode (settle_low) | ≤ 80 ns | 18.3 to 35.7 ns | met |
| Open-loop gain, full / low (a0_full, a0_low) | ≥ 66 dB | 85.4 to 86.5 dB / 83.8 to 85.3 dB where measured | not measured at three corners each |
| Gain error, full / low | ≤ 0.3 % | 0.027 to 0.031 % / 0.031 to 0.036 % where measured | not measured at three corners each |
| Differential phase margin, full / low | ≥ 55° | 85.6 to 88.8° / 76.1 to 78.6° where measured | not measured at three corners each |
| Common-mode phase margin, full / low | ≥ 45° | 64.4 to 66.0° / 60.8 to 63.8° where measured | not measured at three corners each |
| Power-down release to ready (wake_time) | ≤ 250 ns | 175.2 to 175.4 ns | met |
| First conversion after ready (wake_settled) | ≤ 1 mV | 0.06 to 0.60 mV | met |
| Output noise at 85 °C, full / low (estimate from .noise) | ≤ 500 µV | 619 to 685 µV / 573 to 647 µV | unmet |
| Supply power, full mode, tt (power_full) | ≤ 4 mW | 2.44 mW | met |
| Power-down current, ff_hot (power_down) | ≤ 2 µA | 0.32 µA | met |
| Sequencer bench and reset test | 0 failures, 0 unknown | 0, 0 | met |
| Sequencer flow: violations, setup, hold slack | 0, ≥ 0, ≥ 0 | 0, 9.39 ns, 0.205 ns | met |
| Mode changes with their clock (project row) | ≤ 3.5 mV | 0.20 to 0.76 mV; 747 mV at ss_cold | unmet at ss_cold |
| Bootstrapped gate over vdd, ff_hot (project row) | ≤ 1.0 | 1.009 | unmet |
| Phase generator: non-overlap, phase 2 width, set-up (project rows) | ≥ 0.5, ≥ 22.5, ≥ 1 ns | 0.63, 22.68, 1.78 ns | met |
| Low-mode power, tt (stretch) | ≤ 0.6 mW | 0.637 mW | unmet (stretch) |
| Input-referred offset sigma, 30 samples (stretch) | ≤ 3 mV | 2.62 mV | met (stretch) |
| Model settling against transistors (model_settle) | ≤ 15 % | not built | open |

The main bench (`make`) prints the residue figures of eight conversions at
20 MS/s at the typical corner.

## Commands

Run the main bench (eight conversions at 20 MS/s, typical corner):

    make

Build everything from source and run every test and sign-off configuration:

    make test

## Tools

The project needs the machine's ngspice 45, Yosys (with read_slang), Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`,
which judges every row of the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason.
