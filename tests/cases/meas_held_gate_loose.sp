held point, a gate 5 mV from the transient, within the 20 mV limit
* expect: held_pass = 1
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
alter vg dc = 0.505
set held_top = ( b )
set held_bot = ( c )
set held_use = ( 1 )
set held_watch = ( c )
set held_refs = ( vssa )
set held_gates = ( g )
set held_srcs = ( vssa )
.include ../../benches/meas/held.inc
echo "held_pass = $held_ok"
.endc
.end
