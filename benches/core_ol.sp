core_ol  Towpath-MDAC amplifier core, open-loop gain with its phase-2 load
* ==============================================================================
* core_ol.sp  open-loop gain and unity-gain frequency of tp_core
* ==============================================================================
* tp_core is held in phase 2 with the bias block's own voltages. The
* differential loop is closed only at DC, through a 1 GH inductor, so the
* outputs sit at zero differential and the loop is open for .ac. Each CMFB
* sense capacitor is held at vcm - vbcm, its phase-1 charge, by a source in
* series with a 1 GH inductor, which closes the common-mode loop at DC alone.
.param iref_scale = 1
.param vdd = 1.8
.include ../cells/tp_bootsw.spice
.include ../cells/tp_ota1.spice
.include ../cells/tp_ota2.spice
.include ../cells/tp_cmfb.spice
.include ../cells/tp_core.spice
.include ../cells/tp_bias.spice

* ---- Supplies, references, bias ----------------------------------------------------
vdda     vdda    0  {vdd}
vvcm_s   vcm_s   0  0.9
rvcm     vcm_s   vcm   20
iref     vdda    iref  {20u*iref_scale}
vlowp    lowp    0  0
vpd      bias_pd 0  0
xbias    vdda 0 iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias

* ---- Phase 2 held ----------------------------------------------------------------------
vp1      p1      0  0
vp1b     p1b     0  {vdd}
vp2      p2      0  {vdd}
vp2b     p2b     0  0
vpre     pre     0  0
vpreb    preb    0  {vdd}

* ---- Input at vcmi, DC servo on the differential output --------------------------------
* outp = -A (sump - sumn), so feeding the output difference back to sump closes
* a negative loop. The 1 GH inductor and 1 Ohm leave it open above 1 Hz.
eodd     odd_r   0       outp  outn  1
lodd     odd_r   odd     1G
rodd     odd     0       1
vac      acd     0       dc 0 ac 1
esump    sump    vcmi    value = { 0.5*v(odd) + 0.5*v(acd) }
esumn    sumn    vcmi    value = { -0.5*v(odd) - 0.5*v(acd) }

* ---- Sense capacitors held at their phase-1 charge -------------------------------------
eholdp   hp      xcore.xcmfb.sense  vcm  vbcm  1
lholdp   hp      outp    1G
eholdn   hn      xcore.xcmfb.sense  vcm  vbcm  1
lholdn   hn      outn    1G

* ---- Core and its phase-2 load ---------------------------------------------------------
* Each output sees the next stage's 300 fF and, as in phase 2, Cf in series
* with the four unit capacitors (160 fF), drawn as the 200 fF units of tp_sc.
* The wire estimates of tp_sc and towpath_mdac sit on the outputs (8 fF) and
* on the summing side (7 fF).
xcore    vdda 0 sump sumn outp outn outp outn vbn vbcn vbcp vbp vbn2 vbcm vcm
+        p1 p1b p2 p2b pre preb vdda tp_core
xloadp   outp    0     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn   outn    0     sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcfp     fbp     outp  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfn     fbn     outn  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup0    fbp     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup1    fbp     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup2    fbp     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup3    fbp     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun0    fbn     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun1    fbn     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun2    fbn     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun3    fbn     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cwoutp   outp    0     8f
cwoutn   outn    0     8f
cwfbp    fbp     0     7f
cwfbn    fbn     0     7f
rfbp     fbp     vcm   1G noisy=0
rfbn     fbn     vcm   1G noisy=0

.control
op
let core_vod = v(outp) - v(outn)
let core_voc = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&core_voc"
if abs(core_vod) > 1m
  echo "Error: core_ol: the DC servo left $&core_vod V across the outputs"
end
save v(outp) v(outn)
ac dec 20 1k 10G
let gain = v(outp) - v(outn)
.endc
.include meas/openloop.inc
.end
