* gruref noise: output noise from 10 Hz to 100 kHz, 0.80 V range
.include ../ip/gruref.sp
.include harness.sp

* 10 us supply ramp from 0 V for the power-up, the DC value for the operating point
Vsup vsrc 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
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

* noise from a DC solve seeded with that state, in a fresh copy of the circuit, since every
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
* ngspice runs no noise analysis with KLU, the solver of the other analyses, so Sparse 1.3 here
option sparse
noise v(vref) vsup dec 20 10 100k 1
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* three largest contributors, from every device's noise generators in the summary
setplot noise2
print all > noise_devices.txt
shell python3 $ROOT/gruref/noise_top.py noise_devices.txt
if $shellstatus ne 0
  echo "noise: no contributor list"
  quit 1
end
.endc
.end
