.. ==============================================================================
.. design_review.rst  findings against the plan and how each is covered
.. ==============================================================================

Towpath-MDAC design review
==========================

1. Findings
-----------

The plan of the stage was read against its specification before any circuit
was drawn, by working concrete cases through it by hand: headroom, range,
stability and start-up at the worst corner, the sequencer's orders of events,
and the CPU time of the longest run. A second reading of the plan added three
cases (R1 to R3). A review of the first cut, measured by its benches, added
R4 to R11. A review of the landed stage, by reading and by rerunning the
CI's own decks with more nodes saved, added R12 to R16 and the lesser findings
at the end of the table. Each finding that held is listed below with its failing
case, its severity, its fix and the bench or row that covers it. No limit of
the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A settling step from -0.8 V asked for -2.4 V, beyond both rails, and a
       clipped output can still print a short settling time.
     - high
     - A -0.2 V input, with units moved between refp, refn and vcm, so the
       output steps between -0.8 V and +0.8 V. The deck fails when a final
       value is more than 10 mV from its target.
     - settle_full, settle_low (both directions)
   * - DR2
     - A 1 TOhm hold of the held phase 2 fights the 1 pS junction gmin, so the
       summing nodes solve near 0.45 V with the input pair off. Both loops are
       open at DC.
     - high
     - Both loops closed at DC by noiseless 1 GOhm paths in series with the
       voltages found in transient, gmin a thousand times lower, T0 read at
       10 kHz, and the deck fails when the operating point's output is more
       than 1 mV off.
     - loop_full, loop_low, noise
   * - DR3
     - With pd holding phase 1, no bootstrap capacitor charges, so the input,
       vcmi, short and CMFB switches stay off after a start from zero.
     - high
     - pd opens every switch (both phases low), so every bootstrap capacitor
       charges through power-down. Phase 1 first closes at the edge that starts
       the wake count.
     - wake (from every node at 0 V, pd held 20 us), sequencer test (no phase
       enabled while pd is high)
   * - DR4
     - The charge frozen on the summing nodes in phase 1 gives kT C_X/Cf^2 at
       the output, about 611 uV at 85 C, which a .noise of the held phase 2
       does not see.
     - medium
     - None to the design. The row is the closed-loop phase-2 noise; the noise
       bench prints the sampled term and the total beside it, and the datasheet
       gives both.
     - noise
   * - DR5
     - With only the outputs shorted in phase 1, the first-stage outputs split
       by A1 Vos and push a cascode into triode at ss_cold.
     - medium
     - The first-stage outputs are shorted in phase 1 as well, inside tp_core.
     - offset (prints the first-stage split), residue_mismatch
   * - DR6
     - At F = 0.165, 66 dB gives 0.303 % gain error, and the swing ends and
       85 C cost 8 to 9 dB of a 72 dB design.
     - high
     - A0 of at least 77 dB at tt mid-rail and 68 dB at +-0.8 V, ss_hot; the
       output PMOS at Vdsat + 150 mV at 1.3 V.
     - loop_full, loop_low (a0_db, gain_err_pct)
   * - DR7
     - The phase-margin budget was spent twice; about 53 deg remained at ff,
       1.9 V, -40 C.
     - high
     - Second pole at least 2.6 f_u, Rc near 1.5/gm2, in-loop switch poles
       above 15 f_u, gm1 at least 2.9 mS with Cc = 600 fF, and ff_cold as a
       fifth corner.
     - loop_full, loop_low (pm_dm_deg, pm_cm_deg) at every corner
   * - DR8
     - A class-A output stage at 180 uA falls at 160 V/us while it rises at
       264 V/us, so the output common mode runs away during a large step.
     - high
     - Each output stage carries at least I_tail/2 (C2+Cc)/Cc (380 uA full,
       95 uA low).
     - settle_full at ss_cold and ss_hot, pm_cm_full
   * - DR9
     - The noise budget was given to the first stage alone; the sum reached 465
       to 472 uV at ff_hot.
     - high
     - Cc = 600 fF, first stage at most 380 uV, phase-2 switches at most
       300 Ohm at 85 C, the budget kept as a sum.
     - noise at ff_hot and ss_hot
   * - DR10
     - A mode change on a falling clk edge dropped every current inside phase 2
       with ready still high.
     - medium
     - tp_seq registers mode and applies it only at the edge where it drops
       ready, then runs the wake count.
     - sequencer test (mode changes in either phase), mode_switch
   * - DR11
     - A boost landing on outp = 1.3 V while outn is 0.5 V puts 2.5 V across a
       1.8 V gate oxide at ff_hot.
     - medium
     - Every bootstrapped switch closes in two steps: the plain gate drive
       first, the boost after a delay.
     - residue_full at ff_hot (boot_stress row)
   * - DR12
     - With the sense capacitors held across vcm and vbcm, the output common
       mode may drift to a rail (open risk).
     - medium
     - The precharge ends one period before ready, so the loop settles with
       the outputs shorted.
     - wake (err_mv)
   * - R1
     - In .op the bootstrap capacitors are open, so a closed vcm switch's gate
       falls to about vdda and its resistance rises fivefold, adding about
       10 deg of false phase lead at ff_cold.
     - high
     - The loop and noise decks also hold each bootstrap capacitor of a closed
       switch at its transient voltage, and fail when a closed switch's Vgs
       differs from its transient value by more than 20 mV. At 85 C the
       boosted gate leaks about 0.3 nA, so the noise deck holds the bootstrap
       capacitors through noiseless 100 kOhm paths during its .op.
     - loop_full, loop_low, noise
   * - R2
     - No rule ordered the clock change and the mode change, so a conversion
       at 20 MS/s could run on low-mode current with ready high.
     - medium
     - Usage rule: clk runs at 5 MHz from before low current starts until
       ready has dropped on leaving low-power mode. The mode_switch bench
       changes the mode both ways with its clock change.
     - mode_switch
   * - R3
     - Decisions had no set-up or hold time. A decision registered on the
       rising clk edge changed the references just as the next stage sampled.
     - medium
     - Decisions are valid by 0.5 ns after clk falls, phase 2 rises at least
       1 ns after clk falls, and tp_sc latches them from the rising clk edge,
       ahead of the fall of phase 2, until clk falls again.
     - residue_full, residue_low (decisions at their latest valid time),
       clk_decision_setup row
   * - R4
     - At ss_cold, ready rose 175 ns after pd fell with vcmi at 0.64 V of its
       0.94 V, the tail node near 0 V and vbcp and vbcm still settling, so
       both outputs fell to 0 V when the CMFB precharge ended.
     - high
     - The bias branches run at four times their current and vcmi has a
       0.5 pF reservoir, so vcmi and every bias line settle inside the wake
       count. Two wake benches start from the power-down operating point and
       release pd with clk high and with clk low.
     - wake_short_high, wake_short_low at every corner, settle_full at ss_cold
   * - R5
     - The held phase 2 was held through 1 GOhm paths, so 1 nA of leakage
       moved a node by 1 V and the deck refused the operating point at six of
       ten mode and corner places.
     - high
     - The held .op is the transient's state: every net of the stage is
       pinned at its transient voltage by a source in series with 1 ohm and
       1 GH, a short at DC and above 6 Tohm from 1 kHz, so .ac and .noise
       linearise the stage about that state with no iteration and no leakage
       error. The check refuses a point that is not the transient's or where
       the transient was still moving (design failures, section 1.11). The
       loop and noise decks share the held circuit, and every loop row
       prints at every corner in about 2 minutes a run.
     - loop_full, loop_low, noise at every corner
   * - R6
     - Noise was 619 to 685 uV in full mode and 573 to 647 uV in low mode
       against 500 uV.
     - high
     - The noise bench prints each device group's share at ss_hot, and the
       design was changed where that budget pointed (datasheet, blocks
       section).
     - noise (noise_full, noise_low)
   * - R7
     - A boosted gate rose 17 mV over vdd as a switch first closed on 0 V
       terminals after power-down (boot_stress 1.009 at ff_hot).
     - medium
     - The vbcm clamp was taken out of power-down, and each bootstrapped
       switch couples its rising enable onto its gate (1.0091 to 1.0031 on
       the schematic). tp_core holds a wake-up state until the switches
       first run: each output stage tied as a diode and the first-stage
       outputs sunk, so the outputs no longer rest at vdda. The state is
       released through 6 kOhm and 1 pF after sw_en, once the boosted
       precharge switches and the output short have closed (Towpath-MDAC
       design failures, sections 1.5 and 1.6). In the CI run of commit
       d6369d9 the largest gate over vdd is 0.970 at ff_hot in full mode and
       0.840 to 0.978 in low-power mode over the five corners.
     - residue_full at ff_hot (boot_stress), residue_low (boot_vmax_rel)
   * - R8
     - The plan put the first-stage outputs near 0.8 V at ss_cold, but the
       output PMOS needs about 1.15 V of gate drive there.
     - medium
     - The telescopic stack's headroom at ss_cold is recomputed with the held
       phase-2 operating point (datasheet, blocks section).
     - settle_full, residue_all at ss_cold
   * - R9
     - The supply, reference, clock and load section was written six times, and
       pd averaged its current with its own measurement.
     - low
     - One include each (supplies, clock, stage and load); pd reads its current
       through the power measurement.
     - every transient bench
   * - R10
     - The tests took 62.7 minutes on 8 cores, 427 CPU-minutes, for the
       schematic alone.
     - medium
     - The held point without iteration, settle_low at 0.25 ns steps, and the
       corner crossings as a make target outside CI. The loop decks now take
       about 2 to 3 minutes a run instead of up to 30. The CI run of commit
       d6369d9 took 44.5 minutes in all on 8 cores (319 CPU-minutes, with
       layout, extraction and both configurations), of which the towpath
       rows took 2625 s. Most of that is now the long transients
       (residue_full with its 16 mismatch samples, mode_switch, offset with
       its 30 samples, residue_low and settle_low). The model bench, which
       runs settle_full's and settle_low's decks again beside its block decks,
       brought the CI run of commit a0b090f to 61.5 minutes, with 3255 s of
       towpath rows and 356 s of faults. Larger time steps where the
       figures allow (settle_full 0.25 ns, settle_low 0.5 ns, offset,
       residue and mode_switch 1 ns, each checked against the old figures
       at tt and a hard corner), the residue read 0.3 ns ahead of phase 2's
       fall, where it no longer follows the time step, two lanes of decks
       in the model bench, and the short tests and both configurations run
       side by side brought the clean-clone run of 765addc to 40.4
       minutes (2190 s of rows, 188 s of faults), while the held
       decks' six clock cycles (R13) added about 1500 CPU-seconds. A
       clean-clone run of a10a40f, whose cells and figures equal those of
       765addc to the last digit, took 20.0 minutes with nothing else
       running on the 8 cores (1082 s of rows, 92 s of faults), so most of
       the 40.4 minutes was time shared with other runs. The aim of 30
       minutes is met on 8 cores. Build and sign-off need about 146
       CPU-minutes (a run of 037f6d3 timed alone), so on four cores or
       fewer it would not be; the largest costs are the 21
       residue_full runs (about 1400 CPU-s), the model bench, which runs
       settle_full's and settle_low's decks again (about 800 of its
       1400 CPU-s), and the wake bench's 20 us hold (about 770 CPU-s).
     - the CI run time in the README
   * - R11
     - The phase generator's operating point converged only by the transient
       fallback, so a node could start unsettled.
     - low
     - clkgen_unit seeds its operating point with the all-phases-off state it
       starts in.
     - clkgen_unit
   * - R12
     - The latch in tp_sc closes three inverters after clk rises, while phase
       2 falls 0.47 to 0.82 ns after it, so a decision that changes on the
       rising clk edge reaches the capacitors (residue_full at tt with every
       decision reset on that edge: 25.97 mV).
     - high
     - Each decision reaches its latch through four inverters of
       L = 0.5 um, a longer path than the latch clock's, so a latch holds the
       value driven before clk rose (design failures 1.19). The datasheet
       gives the set-up and hold times.
     - residue_full and residue_low at every corner and over mismatch, which
       drive each decision only from 0.5 ns after clk falls to the next
       rising edge
   * - R13
     - At the fall of phase 2 the output common mode drifts from vcm by +14
       to +147 mV over the eight conversions of residue_full at tt, and is
       still rising at the eighth. The CMFB refresh plates carry 34 to 41 fF
       of wiring against Cr = 15 fF.
     - high
     - Minimum transmission gates set the sense-side refresh plates and
       precharge the sense node, where bootstrapped switches left about 4 fC
       on each plate every cycle, and the vbcm replica runs over its share to
       make up for the tail's fixed part running under ratio (design
       failures 1.21). The loop and noise decks take their held point after
       six clock cycles. The row is still missed at ff_cold in both modes,
       and a larger replica current drives a low-power wake's precharge into
       clipping, so both wait for the precharge bias (R16).
     - out_cm_full and out_cm_low at every corner (residue_full and
       residue_low)
   * - R14
     - The off pull-down cascodes of tp_bootsw see the boosted gate while
       their sources float: 2.055 V across a pair at ss, 1.9 V, -40 C
       (bootsw_unit, outside CI). boot_stress judges the main switch alone.
     - medium
     - A PMOS from vdd holds each cascode source while its pull-down is
       released (xgu by gdn, xwu by wpd), and the stress measure reads every
       pair of every device of every switch (design failures 1.18). The
       pairs still exceed vdd at switching edges of the switch's logic
       (input edges coupled onto nodes of a few fF), so the row is unmet;
       a finer time step and loaded logic nodes were tried and not kept.
     - boot_pairs at every corner (residue_full, open in signoff/pending)
   * - R15
     - settle_full refuses a step whose final value is more than 10 mV from
       +-0.8 V, and a mismatch offset moves both final values, so the bench
       cannot run over mismatch (three of eight samples refused at ss_hot).
     - medium
     - The settling measure takes out the common offset of the final
       values before its 10 mV clipping guard (design failures 1.20).
     - settle_full, settle_low and model; the Towpath-MDAC settling over
       mismatch record (make settle-mismatch, outside CI), where one of
       eight samples at ss_hot takes 20.21 ns (signoff/pending)
   * - R16
     - While pre is high nothing holds the first-stage outputs' common mode
       once the wake-up ties let go: they rest at 1.515 V against 0.83 V in
       conversion, and the outputs dip from 0.88 to 0.555 V when pre falls
       (wake_short_high at tt).
     - medium
     - open
     - none yet (signoff/pending)
   * - R23
     - No settling step closed a vcm switch, whose boost lags its select by
       up to 1.3 ns. Back onto vcm, ss_hot settled in 20.41 ns.
     - medium
     - A transmission gate beside each vcm switch (design failures 1.22).
     - settle_full, settle_low (t_vcm_ns)
   * - M1
     - The sequencer's bench judged tp_seq against a phase generator alone,
       so nothing showed that the stage is settled when ready rises.
     - medium
     - The bench drives the real-number model, whose parameters the model
       bench takes from block decks at each corner, and checks every
       residue taken with ready high and every release against 250 ns.
     - seq_bench (logic_bench), model (model_settle)
   * - L1
     - core_ol loaded each output with Cf in series with 4 Cu as for 150 fF
       units (116 fF), so core_ugf read high.
     - low
     - The load is Cf and four 200 fF units of tp_sc (about 160 fF) with the
       stage's wire estimates; core_ugf fell from 735 to 843 MHz to 719 to
       818 MHz and core_a0 did not move (signoff run of tp_core.toml at the
       three corners of that configuration, commit a1c7882).
     - core_a0, core_ugf
   * - L2
     - The README listed the low-power bootstrapped-gate figure as a met row,
       but no row judged residue_low.boot_vmax_rel.
     - low
     - Row boot_stress_low at every corner.
     - boot_stress_low
   * - L3
     - tp_cmfb's diode comment gave 1:4 where the tail's CMFB part is 8
       times the diode.
     - low
     - Comment and datasheet say 1:8.
     - none needed
   * - L4
     - The full-mode current by device ratios is 2.26 mA (4.06 mW), and the
       supply power row relies on mirrors running about 5 % under ratio.
     - low
     - Stated in the datasheet's blocks section with the measured power.
     - power_full
