* ==============================================================================
* held.inc  held phase-1 and phase-2 circuit with DC holds
* ==============================================================================
* The including deck sets lowmode, tpre and tp1 and drives the decision nodes
* kup and kdn. After a transient its .control block includes held_start.inc,
* sets its phase and decision sources, and includes meas/held.inc.
*
* Every capacitor that only charge holds in a held phase has a hold: a source
* in series with an inductor and a resistor. The resistor is 1 Gohm during the
* transient and drops to 1 ohm for the held .op, so the capacitor keeps its
* transient voltage with no leakage error. The inductor is 1 nH in the
* transient and 1 GH from the held .op on. 1 GH is above 6 Tohm at 1 kHz, so
* .ac and .noise see none of the hold, and neither part makes noise. Note that
* 1 GH in the transient stops it within the first femtoseconds (timestep too
* small at the node between resistor and inductor).

.include ../cells/tp_cmfb.spice
.include ../cells/tp_core.spice
.include ../cells/tp_sc.spice

* ---- Supplies, references and inputs -----------------------------------------
.include supplies.inc
Vssa   vssa    0      0
* .noise needs an AC value on its input source. Only onoise is read.
Vinp   inps    0      dc 0.9 ac 0
Rinp   inps    inp    50
Vinn   inns    0      0.9
Rinn   inns    inn    50
Vlowp  lowp    0      {lowmode*vdd}
Vpd    bias_pd 0      0

* ---- Phases ------------------------------------------------------------------
* Every switch is open for the first 5 ns, so each bootstrap capacitor starts
* charged. Phase 1 runs with the CMFB precharged until tpre, then without it
* until tp1, and phase 2 is then held.
*
* The transient's operating point is taken with phase 2 closed (the DC values),
* because the open state leaves many nodes on leakage alone and its .op fails.
* The sources then step to their t = 0 values. A deck alters the DC values to
* the phase it holds.
Vp1    p1s     0  dc 0     pwl(0 0 5n 0 5.2n {vdd} {tp1+0.4n} {vdd} {tp1+0.6n} 0)
Rp1    p1s     p1     50
Vp1b   p1bs    0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tp1+0.4n} 0 {tp1+0.6n} {vdd})
Rp1b   p1bs    p1b    50
Vp1e   p1es    0  dc 0     pwl(0 0 5n 0 5.2n {vdd} {tp1} {vdd} {tp1+0.2n} 0)
Rp1e   p1es    p1e    50
Vp1eb  p1ebs   0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tp1} 0 {tp1+0.2n} {vdd})
Rp1eb  p1ebs   p1eb   50
Vp2    p2s     0  dc {vdd} pwl(0 0 {tp1+1.1n} 0 {tp1+1.3n} {vdd})
Rp2    p2s     p2     50
Vp2b   p2bs    0  dc 0     pwl(0 {vdd} {tp1+1.1n} {vdd} {tp1+1.3n} 0)
Rp2b   p2bs    p2b    50
Vpre   pres    0  dc 0     pwl(0 0 5n 0 5.2n {vdd} {tpre} {vdd} {tpre+0.2n} 0)
Rpre   pres    pre    50
Vpreb  prebs   0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tpre} 0 {tpre+0.2n} {vdd})
Rpreb  prebs   preb   50

* ---- Stage -------------------------------------------------------------------
xbias  vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias
xcore  vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2 vbcm vcm
+      p1 p1b p2 p2b pre preb vdda tp_core

* ---- Tian probes ---------------------------------------------------------------
* Zero at DC and in .noise. The loop decks set their AC values.
Vtp    outp    drvp   dc 0 ac 0
Vtn    outn    drvn   dc 0 ac 0
Itp    0       drvp   dc 0 ac 0
Itn    0       drvn   dc 0 ac 0

* ---- Next stage load -------------------------------------------------------------
xclp   outp    vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln   outn    vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- Capacitor network ------------------------------------------------------------
* Unit 0 takes the decision and units 1-3 stay at vcm, so at zero input k = +1
* gives -0.8 V, k = 0 gives 0 V and k = -1 gives +0.8 V. The latches stay
* transparent.
xsc    vdda vssa inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb
+      p2 p2b dlat dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3 tp_sc
Vdlat  dlat    0      0
Bup0   dec_up0 0      v = {vdd}*v(kup)
Vup1   dec_up1 0      0
Vup2   dec_up2 0      0
Vup3   dec_up3 0      0
Bdn0   dec_dn0 0      v = {vdd}*v(kdn)
Vdn1   dec_dn1 0      0
Vdn2   dec_dn2 0      0
Vdn3   dec_dn3 0      0

* ---- Holds --------------------------------------------------------------------------
* One hold on the sense node (Cs of outp), since the two Cs share it.
Rh1    sump                     h1a   1G noisy=0
Lh1    h1a                      h1b   1n
Vh1    h1b    outp                    0
Rh2    sumn                     h2a   1G noisy=0
Lh2    h2a                      h2b   1n
Vh2    h2b    outn                    0
Rh3    outp                     h3a   1G noisy=0
Lh3    h3a                      h3b   1n
Vh3    h3b    xcore.xcmfb.sense       0
Rh4    xsc.xcmp0.top            h4a   1G noisy=0
Lh4    h4a                      h4b   1n
Vh4    h4b    xsc.xcmp0.bot           0
Rh5    xsc.xcmn0.top            h5a   1G noisy=0
Lh5    h5a                      h5b   1n
Vh5    h5b    xsc.xcmn0.bot           0
Rh6    xsc.xcmp1.top            h6a   1G noisy=0
Lh6    h6a                      h6b   1n
Vh6    h6b    xsc.xcmp1.bot           0
Rh7    xsc.xcmn1.top            h7a   1G noisy=0
Lh7    h7a                      h7b   1n
Vh7    h7b    xsc.xcmn1.bot           0
Rh8    xsc.xcmp2.top            h8a   1G noisy=0
Lh8    h8a                      h8b   1n
Vh8    h8b    xsc.xcmp2.bot           0
Rh9    xsc.xcmn2.top            h9a   1G noisy=0
Lh9    h9a                      h9b   1n
Vh9    h9b    xsc.xcmn2.bot           0
Rh10   xsc.xcmp3.top            h10a  1G noisy=0
Lh10   h10a                     h10b  1n
Vh10   h10b   xsc.xcmp3.bot           0
Rh11   xsc.xcmn3.top            h11a  1G noisy=0
Lh11   h11a                     h11b  1n
Vh11   h11b   xsc.xcmn3.bot           0
Rh12   xsc.xsvp.top             h12a  1G noisy=0
Lh12   h12a                     h12b  1n
Vh12   h12b   xsc.xsvp.bot            0
Rh13   xsc.xsvn.top             h13a  1G noisy=0
Lh13   h13a                     h13b  1n
Vh13   h13b   xsc.xsvn.bot            0
Rh14   xsc.xsip0.top            h14a  1G noisy=0
Lh14   h14a                     h14b  1n
Vh14   h14b   xsc.xsip0.bot           0
Rh15   xsc.xsip1.top            h15a  1G noisy=0
Lh15   h15a                     h15b  1n
Vh15   h15b   xsc.xsip1.bot           0
Rh16   xsc.xsip2.top            h16a  1G noisy=0
Lh16   h16a                     h16b  1n
Vh16   h16b   xsc.xsip2.bot           0
Rh17   xsc.xsip3.top            h17a  1G noisy=0
Lh17   h17a                     h17b  1n
Vh17   h17b   xsc.xsip3.bot           0
Rh18   xsc.xsin0.top            h18a  1G noisy=0
Lh18   h18a                     h18b  1n
Vh18   h18b   xsc.xsin0.bot           0
Rh19   xsc.xsin1.top            h19a  1G noisy=0
Lh19   h19a                     h19b  1n
Vh19   h19b   xsc.xsin1.bot           0
Rh20   xsc.xsin2.top            h20a  1G noisy=0
Lh20   h20a                     h20b  1n
Vh20   h20b   xsc.xsin2.bot           0
Rh21   xsc.xsin3.top            h21a  1G noisy=0
Lh21   h21a                     h21b  1n
Vh21   h21b   xsc.xsin3.bot           0
Rh22   xcore.xsho.top           h22a  1G noisy=0
Lh22   h22a                     h22b  1n
Vh22   h22b   xcore.xsho.bot          0
Rh23   xcore.xsh1.top           h23a  1G noisy=0
Lh23   h23a                     h23b  1n
Vh23   h23b   xcore.xsh1.bot          0
Rh24   xcore.xcmfb.xs1ap.top    h24a  1G noisy=0
Lh24   h24a                     h24b  1n
Vh24   h24b   xcore.xcmfb.xs1ap.bot   0
Rh25   xcore.xcmfb.xs1bp.top    h25a  1G noisy=0
Lh25   h25a                     h25b  1n
Vh25   h25b   xcore.xcmfb.xs1bp.bot   0
Rh26   xcore.xcmfb.xs1an.top    h26a  1G noisy=0
Lh26   h26a                     h26b  1n
Vh26   h26b   xcore.xcmfb.xs1an.bot   0
Rh27   xcore.xcmfb.xs1bn.top    h27a  1G noisy=0
Lh27   h27a                     h27b  1n
Vh27   h27b   xcore.xcmfb.xs1bn.bot   0

* The gate of each closed switch is held too, because its boost latch has a
* second, open state at DC.
Rh28  xsc.xcmp0.gate           h28a  1G noisy=0
Lh28  h28a                     h28b  1n
Vh28  h28b   xsc.xcmp0.bot           0
Rh29  xsc.xcmn0.gate           h29a  1G noisy=0
Lh29  h29a                     h29b  1n
Vh29  h29b   xsc.xcmn0.bot           0
Rh30  xsc.xcmp1.gate           h30a  1G noisy=0
Lh30  h30a                     h30b  1n
Vh30  h30b   xsc.xcmp1.bot           0
Rh31  xsc.xcmn1.gate           h31a  1G noisy=0
Lh31  h31a                     h31b  1n
Vh31  h31b   xsc.xcmn1.bot           0
Rh32  xsc.xcmp2.gate           h32a  1G noisy=0
Lh32  h32a                     h32b  1n
Vh32  h32b   xsc.xcmp2.bot           0
Rh33  xsc.xcmn2.gate           h33a  1G noisy=0
Lh33  h33a                     h33b  1n
Vh33  h33b   xsc.xcmn2.bot           0
Rh34  xsc.xcmp3.gate           h34a  1G noisy=0
Lh34  h34a                     h34b  1n
Vh34  h34b   xsc.xcmp3.bot           0
Rh35  xsc.xcmn3.gate           h35a  1G noisy=0
Lh35  h35a                     h35b  1n
Vh35  h35b   xsc.xcmn3.bot           0
Rh36  xsc.xsvp.gate            h36a  1G noisy=0
Lh36  h36a                     h36b  1n
Vh36  h36b   xsc.xsvp.bot            0
Rh37  xsc.xsvn.gate            h37a  1G noisy=0
Lh37  h37a                     h37b  1n
Vh37  h37b   xsc.xsvn.bot            0
Rh38  xsc.xsip0.gate           h38a  1G noisy=0
Lh38  h38a                     h38b  1n
Vh38  h38b   xsc.xsip0.bot           0
Rh39  xsc.xsip1.gate           h39a  1G noisy=0
Lh39  h39a                     h39b  1n
Vh39  h39b   xsc.xsip1.bot           0
Rh40  xsc.xsip2.gate           h40a  1G noisy=0
Lh40  h40a                     h40b  1n
Vh40  h40b   xsc.xsip2.bot           0
Rh41  xsc.xsip3.gate           h41a  1G noisy=0
Lh41  h41a                     h41b  1n
Vh41  h41b   xsc.xsip3.bot           0
Rh42  xsc.xsin0.gate           h42a  1G noisy=0
Lh42  h42a                     h42b  1n
Vh42  h42b   xsc.xsin0.bot           0
Rh43  xsc.xsin1.gate           h43a  1G noisy=0
Lh43  h43a                     h43b  1n
Vh43  h43b   xsc.xsin1.bot           0
Rh44  xsc.xsin2.gate           h44a  1G noisy=0
Lh44  h44a                     h44b  1n
Vh44  h44b   xsc.xsin2.bot           0
Rh45  xsc.xsin3.gate           h45a  1G noisy=0
Lh45  h45a                     h45b  1n
Vh45  h45b   xsc.xsin3.bot           0
Rh46  xcore.xsho.gate          h46a  1G noisy=0
Lh46  h46a                     h46b  1n
Vh46  h46b   xcore.xsho.bot          0
Rh47  xcore.xsh1.gate          h47a  1G noisy=0
Lh47  h47a                     h47b  1n
Vh47  h47b   xcore.xsh1.bot          0
Rh48  xcore.xcmfb.xs1ap.gate   h48a  1G noisy=0
Lh48  h48a                     h48b  1n
Vh48  h48b   xcore.xcmfb.xs1ap.bot   0
Rh49  xcore.xcmfb.xs1bp.gate   h49a  1G noisy=0
Lh49  h49a                     h49b  1n
Vh49  h49b   xcore.xcmfb.xs1bp.bot   0
Rh50  xcore.xcmfb.xs1an.gate   h50a  1G noisy=0
Lh50  h50a                     h50b  1n
Vh50  h50b   xcore.xcmfb.xs1an.bot   0
Rh51  xcore.xcmfb.xs1bn.gate   h51a  1G noisy=0
Lh51  h51a                     h51b  1n
Vh51  h51b   xcore.xcmfb.xs1bn.bot   0

* ---- Start of the transient ---------------------------------------------------------
* The summing nodes start at vcmi, so the transient need not charge them from
* 0 V through the bias. One-sided pulls keep the transient's first operating
* point off the state with the input pair cut off. A held .op sets held_start
* to 1, which turns them off (benches/held_start.inc).
.param held_start = 0
Vinit  init    0      dc 0 pwl(0 1 4n 1 4.2n 0)
Bip    sump    vcmi   i = (v(sump) - v(vcmi))*v(init)*1m
Bin    sumn    vcmi   i = (v(sumn) - v(vcmi))*v(init)*1m
Vaid   aid     0      dc {1 - held_start} pwl(0 0 1n 0)
Bap    0       sump   i = v(aid)*10m*max(0, v(vcmi) - 0.25 - v(sump))
Ban    0       sumn   i = v(aid)*10m*max(0, v(vcmi) - 0.25 - v(sumn))
Bop    0       outp   i = v(aid)*10m*max(0, 0.35 - v(outp))
Bon    0       outn   i = v(aid)*10m*max(0, 0.35 - v(outn))
B1p    xcore.o1p 0    i = v(aid)*10m*max(0, v(xcore.o1p) - {vdd} + 0.35)
B1n    xcore.o1n 0    i = v(aid)*10m*max(0, v(xcore.o1n) - {vdd} + 0.35)
* Btp and Btn lift the summing nodes only while the tail node is below 0.1 V,
* which no working point reaches (0.12 V and more over the corners). They act
* in the transient's first .op and, while held_lift is 1, in a held .op, where
* a Newton start that fails falls back to gmin stepping, and that, with the
* holds closed, can end in the state with the input pair cut off. They carry
* no current at a held point that matches the transient, which meas/held.inc
* checks. The loop decks try each held .op without them first, because their
* kink can also stop a Newton start that would converge.
.param held_lift = 1
Vlift  lift    0      dc {held_lift} pwl(0 0 1n 0)
Btp    0       sump   i = v(lift)*10m*max(0, 0.1 - v(xcore.xota1.tail))
Btn    0       sumn   i = v(lift)*10m*max(0, 0.1 - v(xcore.xota1.tail))
.option gmin=1e-14 itl1=1000

* ---- Start pulls -------------------------------------------------------------------------
* Every net of the stage has a pull, set to its transient value before a held
* .op (benches/held_start.inc), so that Newton starts at the answer. The
* pulls act only until the nodesets are released.
.include held_nodes.inc

* ---- Hold lists ------------------------------------------------------------------------
* Phase 2 holds Cf, Cs and the phase-2 vcm switches (units 1-3 always, unit 0
* at k = 0), phase 1 holds Cs and every phase-1 switch. Each closed switch's
* gate is checked against its input terminal.
.control
set held_top = ( sump sumn outp
+ xsc.xcmp0.top xsc.xcmn0.top xsc.xcmp1.top xsc.xcmn1.top
+ xsc.xcmp2.top xsc.xcmn2.top xsc.xcmp3.top xsc.xcmn3.top
+ xsc.xsvp.top xsc.xsvn.top xsc.xsip0.top xsc.xsip1.top xsc.xsip2.top xsc.xsip3.top
+ xsc.xsin0.top xsc.xsin1.top xsc.xsin2.top xsc.xsin3.top xcore.xsho.top xcore.xsh1.top
+ xcore.xcmfb.xs1ap.top xcore.xcmfb.xs1bp.top xcore.xcmfb.xs1an.top xcore.xcmfb.xs1bn.top
+ xsc.xcmp0.gate xsc.xcmn0.gate xsc.xcmp1.gate xsc.xcmn1.gate xsc.xcmp2.gate
+ xsc.xcmn2.gate xsc.xcmp3.gate xsc.xcmn3.gate xsc.xsvp.gate xsc.xsvn.gate
+ xsc.xsip0.gate xsc.xsip1.gate xsc.xsip2.gate xsc.xsip3.gate xsc.xsin0.gate
+ xsc.xsin1.gate xsc.xsin2.gate xsc.xsin3.gate xcore.xsho.gate xcore.xsh1.gate
+ xcore.xcmfb.xs1ap.gate xcore.xcmfb.xs1bp.gate xcore.xcmfb.xs1an.gate
+ xcore.xcmfb.xs1bn.gate )
set held_bot = ( outp outn xcore.xcmfb.sense
+ xsc.xcmp0.bot xsc.xcmn0.bot xsc.xcmp1.bot xsc.xcmn1.bot
+ xsc.xcmp2.bot xsc.xcmn2.bot xsc.xcmp3.bot xsc.xcmn3.bot
+ xsc.xsvp.bot xsc.xsvn.bot xsc.xsip0.bot xsc.xsip1.bot xsc.xsip2.bot xsc.xsip3.bot
+ xsc.xsin0.bot xsc.xsin1.bot xsc.xsin2.bot xsc.xsin3.bot xcore.xsho.bot xcore.xsh1.bot
+ xcore.xcmfb.xs1ap.bot xcore.xcmfb.xs1bp.bot xcore.xcmfb.xs1an.bot xcore.xcmfb.xs1bn.bot
+ xsc.xcmp0.bot xsc.xcmn0.bot xsc.xcmp1.bot xsc.xcmn1.bot xsc.xcmp2.bot xsc.xcmn2.bot
+ xsc.xcmp3.bot xsc.xcmn3.bot xsc.xsvp.bot xsc.xsvn.bot xsc.xsip0.bot xsc.xsip1.bot
+ xsc.xsip2.bot xsc.xsip3.bot xsc.xsin0.bot xsc.xsin1.bot xsc.xsin2.bot xsc.xsin3.bot
+ xcore.xsho.bot xcore.xsh1.bot xcore.xcmfb.xs1ap.bot xcore.xcmfb.xs1bp.bot
+ xcore.xcmfb.xs1an.bot xcore.xcmfb.xs1bn.bot )

set held_p2_k0    = ( 1 2 3 4 5 6 7 8 9 10 11 28 29 30 31 32 33 34 35 )
set held_p2_k1    = ( 1 2 3 6 7 8 9 10 11 30 31 32 33 34 35 )
set held_p2_gates_k0 = ( xsc.xcmp0.gate xsc.xcmn0.gate xsc.xcmp1.gate xsc.xcmn1.gate
+ xsc.xcmp2.gate xsc.xcmn2.gate xsc.xcmp3.gate xsc.xcmn3.gate )
set held_p2_srcs_k0  = ( vcm vcm vcm vcm vcm vcm vcm vcm )
set held_p2_gates_k1 = ( xsc.xcmp1.gate xsc.xcmn1.gate
+ xsc.xcmp2.gate xsc.xcmn2.gate xsc.xcmp3.gate xsc.xcmn3.gate )
set held_p2_srcs_k1  = ( vcm vcm vcm vcm vcm vcm )
set held_p2_watch = ( outp outn sump sumn )
set held_p2_refs  = ( vssa vssa vssa vssa )

set held_p1       = ( 3 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
+ 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 )
set held_p1_gates = ( xsc.xsvp.gate xsc.xsvn.gate xsc.xsip0.gate xsc.xsip1.gate
+ xsc.xsip2.gate xsc.xsip3.gate xsc.xsin0.gate xsc.xsin1.gate xsc.xsin2.gate
+ xsc.xsin3.gate xcore.xsho.gate xcore.xsh1.gate xcore.xcmfb.xs1ap.gate
+ xcore.xcmfb.xs1bp.gate xcore.xcmfb.xs1an.gate xcore.xcmfb.xs1bn.gate )
set held_p1_srcs  = ( vcmi vcmi inp inp inp inp inn inn inn inn outp xcore.o1p
+ vcm vbcm vcm vbcm )
* At the end of phase 1 the transient's vcmi is still settling, so phase 1
* compares the output difference and each summing node against vcmi.
set held_p1_watch = ( outp sump sumn )
set held_p1_refs  = ( outn vcmi vcmi )

set held_saves = ( v(outp) v(outn) v(sump) v(sumn) v(vcm) v(vcmi) v(vbcm) v(inp) v(inn)
+ v(vssa) v(xcore.o1p) v(xcore.o1n) v(xcore.vtcm) v(xcore.xcmfb.sense) v(xcore.xota1.tail) )
foreach held_node $held_top $held_bot $held_p2_gates_k0 $held_p1_gates $held_nodes
  set held_saves = ( $held_saves v($held_node) )
end
.endc
