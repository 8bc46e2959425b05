* gruref tc: VREF over -20 to 85 C, a DC sweep of temperature from the power-up state
.include ../ip/gruref.sp
.include harness.sp

* 10 us supply ramp from 0 V, as the startup bench, since the loop also has a zero-current state
Vsup vsrc 0 DC {vdd} PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.control
set num_threads=1
* KLU for the power-up and the DC solves, in half the time of Sparse 1.3; pivots of at least half
* their column, with which every operating-point run went through (doc/failures.rst)
option klu pivrel=0.5

* power-up at the cold end, where VREF settles slowest, keeping its last 5 us only; the time
* step is free up to 1 us
option temp=-20
tran 0.1u 120u 115u 1u
set filetype=ascii
write powerup.raw
let last = length(time) - 1
let vout = v(vref)[last]
let vbe1 = v(xdut.na)[last]
let sense = v(xdut.xstart.vs)[last]
let headroom = v(vdd)[last] - v(xdut.g)[last]
let pull = v(xdut.xstart.inj)[last] - v(xdut.xstart.y)[last]
echo "-20 $&vout $&vbe1 $&sense $&headroom $&pull" > tc_powerup.dat

* DC sweep seeded with that state, each temperature from the one before
* At the default reltol of 1e-4 the sweep stopped 20 uV short of the solution at 75 C.
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp powerup.raw dc.sp
source dc.sp
option klu pivrel=0.5 reltol=1e-6
save v(vref) v(xdut.na) v(vdd) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y) v(xdut.xstart.vs)
dc temp -20 85 5
let sense = v(xdut.xstart.vs)
let headroom = v(vdd) - v(xdut.g)
let pull = v(xdut.xstart.inj) - v(xdut.xstart.y)
set wr_singlescale
wrdata tc.dat v(vref) v(xdut.na) sense headroom pull
.endc
.end
