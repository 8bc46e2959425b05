* gruref psrr_ac: VDD to VREF from 10 Hz to 10 MHz, 0.80 V range
.include ../ip/gruref.sp
.include harness.sp

* 10 us supply ramp from 0 V for the power-up, the DC value and AC 1 V for the operating point
Vsup vsrc 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 1
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.control
set num_threads=1
* KLU for the power-up and the DC solves, in half the time of Sparse 1.3; pivots of at least half
* their column, with which every operating-point run went through (doc/failures.rst)
option klu pivrel=0.5

* power-up transient, since the loop also has a zero-current state
tran 0.1u 120u 115u 1u
set filetype=ascii
write powerup.raw
let last = length(time) - 1
let supply_v = v(vsrc)[last]
let vout = v(vref)[last]
let sense = v(xdut.xstart.vs)[last]
let headroom = v(vdd)[last] - v(xdut.g)[last]
let pull = v(xdut.xstart.inj)[last] - v(xdut.xstart.y)[last]
echo "$&supply_v $&vout $&sense $&headroom $&pull" > state.dat

* AC from a DC solve seeded with that state, in a fresh copy of the circuit, since every
* npn13G2 keeps its last transient step's capacitor conductances (gruref/nodeset.py)
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp powerup.raw dc.sp
source dc.sp
option klu pivrel=0.5 reltol=1e-6
op
let supply_v = v(vsrc)
let vout = v(vref)
let sense = v(xdut.xstart.vs)
let headroom = v(vdd) - v(xdut.g)
let pull = v(xdut.xstart.inj) - v(xdut.xstart.y)
echo "$&supply_v $&vout $&sense $&headroom $&pull" >> state.dat

* rejection is the source's 1 V against VREF, through the harness's 10 ohm and 1 nH
ac dec 20 10 10meg
let rejection_db = -db(v(vref))
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1m_db find rejection_db at=1meg
set wr_singlescale
wrdata psrr_ac.dat rejection_db
.endc
.end
