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

RESULTS_TABLE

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
