* ==============================================================================
* dut.inc  the stage and the next stage's sampling capacitors
* ==============================================================================
xdut vdda 0 vddd 0 inp inn refp refn vcm iref clk pd mode
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 outp outn ready towpath_mdac
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
