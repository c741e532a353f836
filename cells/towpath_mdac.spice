* ==============================================================================
* towpath_mdac.spice  Towpath-MDAC x4 residue stage, top level
* ==============================================================================
* The deck includes every block's file (benches/stage.inc), so this file holds
* the top level alone.

.subckt towpath_mdac vdda vssa vddd vssd inp inn refp refn vcm iref clk pd mode
+ dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3 outp outn ready

* ---- Sequencer and phases ----------------------------------------------------
xseq   clk pd mode sw_en hold1 pre lowp bias_pd ready vddd vssd tp_seq
xpreb  pre vssd vssd vddd vddd preb sky130_fd_sc_hd__inv_2
xclk   vddd vssd clk sw_en hold1 p1 p1b p1e p1eb p2 p2b dlat tp_clkgen

* ---- Bias ----------------------------------------------------------------------
xbias  vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias

* ---- Capacitor network and amplifier -------------------------------------------
xsc    vdda vssa inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b dlat
+      dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3 tp_sc
xcore  vdda vssa sump sumn outp outn outp outn vbn vbcn vbcp vbp vbn2 vbcm vcm
+      p1 p1b p2 p2b pre preb sw_en tp_core

* ---- Estimated wire loads between blocks -----------------------------------------
cw_sump  sump  vssa 3f
cw_sumn  sumn  vssa 3f
cw_outp  outp  vssa 8f
cw_outn  outn  vssa 8f
cw_vcmi  vcmi  vssa 10f
cw_vbcm  vbcm  vssa 10f
cw_p1    p1    vssd 20f
cw_p2    p2    vssd 20f
cw_p1e   p1e   vssd 10f
.ends towpath_mdac
