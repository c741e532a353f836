* ==============================================================================
* clock.inc  free-running clock, pd released at 1.5 periods, mode
* ==============================================================================
* The including deck sets per, lowmode and nclk (the number of clock pulses,
* 0 for a free-running clock). pd falls on the second falling edge of clk, as
* the usage rule asks.
vclk_s   clk_s   0  pulse(0 {vdd} 0 200p 200p {per/2-200p} {per} {nclk})
rclk     clk_s   clk   50
vpd_s    pd_s    0  pwl(0 {vdd} {1.5*per} {vdd} {1.5*per+200p} 0)
rpd      pd_s    pd    50
vmode_s  mode_s  0  {lowmode*vdd}
rmode    mode_s  mode  50
