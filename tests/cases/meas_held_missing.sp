held point, a watched node missing from the .op and the transient
* expect: error
v1 a 0 pwl(0 0.2 2n 0.2 3n 1.2)
r1 a b 1k
c1 b c 1p
rleak c 0 1G
rh1 b h1a 1G noisy=0
lh1 h1a h1b 1G
vh1 h1b c 0
vssa vssa 0 0
vg g 0 0.5
.control
tran 10p 10n
set held_tran = $curplot
let at = length(time) - 1
set held_at = "$&at"
alter v1 dc = 1.2
set held_top = ( b )
set held_bot = ( c )
set held_use = ( 1 )
set held_watch = ( c zz )
set held_refs = ( vssa vssa )
set held_gates = ( g )
set held_srcs = ( vssa )
.include ../../benches/meas/held.inc
.endc
.end
