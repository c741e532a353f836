held point, a node still moving 1.5 mV in the last 5 ns, over the 1 mV limit
* expect: error
.param held_start = 0  held_r = 1e15  held_l = 1n  held_bleed = 1G  hn1 = 0  hn2 = 0
v1 a 0 pwl(0 0.2 1n 0.2 101n 0.23)
r1 a b 1k
c1 b c 1p
rleak c 0 1G
Rnp1 b np1a {held_r} noisy=0
Vnp1 np1a np1b {hn1}
Lnp1 np1b 0 {held_l}
Rnp2 c np2a {held_r} noisy=0
Vnp2 np2a np2b {hn2}
Lnp2 np2b 0 {held_l}
vssa vssa 0 0
vg g 0 0.5
.control
tran 10p 20n
set held_tran = $curplot
let at = length(time) - 1
set held_at = "$&at"
set held_nodes = ( b c )
.include ../../benches/held_start.inc
alter v1 dc = 0.2057
set held_window = 5e-9
set held_watch = ( b )
set held_refs = ( vssa )
.include ../../benches/meas/held.inc
.endc
.end
