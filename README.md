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
SystemVerilog sequencer brings the stage from power-down to a ready flag. A
real-number SystemVerilog model of the closed loop takes its parameters from
block simulations at each corner and stands in for the transistors in the
sequencer's testbench and in long records. The Towpath-MDAC datasheet
describes its use and gives every figure.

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

The figures below come from the sign-off run of commit fba438e made by
`.ci/run` on a clean clone (2026-12-27; 52.5 minutes in all on 8 cores, 378
CPU-minutes, of which the towpath configuration's rows took 2828 s and its
faults 269 s), at
the five corners of the specification (tt, ss_cold, ss_hot, ff_hot,
ff_cold), and the drawn core's figures from `signoff run
signoff/tp_core.toml` in the same run. That run ended SIGNOFF OPEN on
signoff/towpath.toml, whose failing items all stand in `signoff/pending`, and
SIGNOFF PASS on signoff/tp_core.toml. "Extracted" means that tp_core was
simulated from its extracted layout (capacitance only) with the other blocks
from their schematics; "model" means the real-number model against those
transistors. Every row at every corner is in datasheet section 4.

| Row | Limit | Result | View | Status |
|---|---|---|---|---|
| Residue error, full mode, tt (residue_tt) | ≤ 3.5 mV | 0.23 mV | extracted | met |
| Residue error, every corner (residue_all) | ≤ 3.5 mV | 0.23 to 0.38 mV | extracted | met |
| Residue error, 8 mismatch samples at tt and ss_cold (residue_mismatch) | ≤ 3.5 mV | 0.51 to 1.93 mV | extracted | met |
| Settling, full mode, slowest of four steps (settle_full) | ≤ 20 ns | 10.40 to 19.29 ns | extracted | met |
| Settling, low-power mode, slowest of four steps (settle_low) | ≤ 80 ns | 28.6 to 58.6 ns | extracted | met |
| Open-loop gain, gain error, phase margins dm / cm, full mode | ≥ 66 dB, ≤ 0.3 %, ≥ 55°, ≥ 45° | 84.8 to 86.8 dB, 0.028 to 0.037 %, 86.9 to 93.7°, 61.7 to 63.7° | extracted | met |
| The same, low-power mode | as above | 81.5 to 85.8 dB, 0.032 to 0.050 %, 74.8 to 76.6°, 55.2 to 58.7° | extracted | met |
| Power-down release to ready (wake_time) | ≤ 250 ns | 175.2 to 175.4 ns | extracted | met |
| First conversion after ready (wake_settled) | ≤ 1 mV | 0.017 to 0.16 mV | extracted | met |
| Output noise at 85 °C, full / low (estimate from .noise) | ≤ 500 µV | 415.4 to 454.0 µV / 394.0 to 438.9 µV | extracted | met |
| Supply power, full mode, tt (power_full) | ≤ 4 mW | 3.867 mW | extracted | met |
| Power-down current, ff_hot, clk stopped (power_down) | ≤ 2 µA | 0.32 µA | extracted | met |
| Model's 1 mV settling against the transistors, both modes (model_settle) | ≤ 15 % | 3.3 to 15.3 % (15.27 % at ff_cold) | model | unmet, pending |
| Sequencer bench around the model and reset test | 0 failures, 0 unknown | 0, 0 (618 residues within 1 mV, worst wake 174.8 ns) | logic | met |
| Sequencer flow: violations, setup, hold slack | 0, ≥ 0, ≥ 0 | 0, 9.39 ns, 0.205 ns | routed | met |
| Mode changes with their clock (project row) | ≤ 3.5 mV | 0.29 to 0.45 mV | extracted | met |
| Short power-down, released with clk high / low (project rows) | ≤ 250 ns, ≤ 1 mV | 187.9 / 162.9 ns; 0.001 to 0.37 mV | extracted | met |
| Output common mode from vcm, conversions 4 to 8, full mode (project row) | ≤ 50 mV | 10.8 to 36.7 mV, 81.2 mV at ff_cold | extracted | unmet at ff_cold, pending |
| The same, low-power mode (project row) | ≤ 50 mV | 6.9 to 33.9 mV, 57.8 mV at ff_cold | extracted | unmet at ff_cold, pending |
| Bootstrapped gate over vdd, full mode at ff_hot / low-power mode at every corner (project rows) | ≤ 1.0 | 0.953 / 0.857 to 0.973 | extracted | met |
| Largest terminal pair of any bootstrapped-switch device over vdd, every corner (project row) | ≤ 1.0 | 1.150 to 1.201 | extracted | unmet, pending |
| Phase generator: non-overlap, phase 2 width, set-up (project rows) | ≥ 0.5, ≥ 22.5, ≥ 1 ns | 0.63, 22.68, 1.78 ns | schematic | met |
| Core open-loop gain with its phase-2 load (tp_core.toml) | ≥ 66 dB | 89.2 to 90.1 dB (727 to 825 MHz) | extracted | met |
| Core DRC (Magic, KLayout), LVS, area | clean, match | clean, 371 devices and 22 ports, 110,201 µm² | layout | met |
| Planted faults: bias length slip, input-pair finger gate swapped (tp_core.toml) | caught | caught by core_a0 and by LVS | extracted, layout | met |
| Planted faults: output-stage bias diode twice as wide, precharge released with ready (towpath.toml) | caught | caught by settle_full (22.4 to 40.3 ns) and by logic_bench (213 failures) | extracted, logic | met |
| Low-mode power, tt (stretch) | ≤ 0.6 mW | 0.985 mW | extracted | unmet (stretch) |
| Low-mode residue error, every corner (stretch) | ≤ 3.5 mV | 0.17 to 0.31 mV | extracted | met (stretch) |
| Input-referred offset sigma, 30 samples (stretch) | ≤ 3 mV | 2.71 mV | extracted | met (stretch) |

The residue benches read the output 0.3 ns before phase 2 falls and drive
each decision only from 0.5 ns after clk falls to the next rising clk edge;
the settling benches step units between the references and vcm and time each
step from the gate drive of the switch that closes (datasheet sections 3.1
and 3.2). The open findings R15 and R16 of the
Towpath-MDAC design review stand in `signoff/pending`.

The CI run above took 52.5 minutes on 8 cores, over the specification's aim
of 30 minutes, on a host that ran nothing else but a short build. The same
run of a10a40f took 20.0 minutes on 8 cores of another host, where build and
sign-off needed about 146 CPU-minutes, so CI time is budgeted in CPU-minutes.
The four steps of the settling decks add about 23 of the 378 CPU-minutes
here: run side by side at tt on this host, settle_full took 170 s against
137 s for the two steps of ae03fd2 and settle_low 315 s against 225 s, and CI
runs settle_full 15 times (rows, model bench, planted fault) and settle_low
10 times.

The main bench (`make`) prints the residue figures of eight conversions at
20 MS/s at the typical corner.

## Commands

Run the main bench (eight conversions at 20 MS/s, typical corner):

    make

Build everything from source and run every test and sign-off configuration:

    make test

## Tools

The project needs the machine's ngspice 45, Yosys (with read_slang), Icarus
Verilog, OpenROAD and its flow, KLayout's Python module (`$PYTHON_EXE`), Magic,
netgen, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`,
which judges every row of the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason.
