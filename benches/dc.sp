* gruref dc: VREF and supply current at the working point reached by a power-up
.include ../ip/gruref.sp
.include harness.sp

* 10 us supply ramp from 0 V for the power-up, the DC value for the operating point
Vsup vsrc 0 DC {vdd} PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Vnominal nominal 0 {0.5 + 0.3 * range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.control
set num_threads=1
* KLU for the power-up and the DC solves, in half the time of Sparse 1.3; pivots of at least half
* their column, with which every operating-point run went through (doc/failures.rst)
option klu pivrel=0.5

* power-up transient, since the loop also has a zero-current state; the time step is free
* up to 1 us, and VREF settles within 53 us at the slowest corner (startup bench)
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

* the operating point, a DC solve seeded with that state (gruref/nodeset.py)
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

let m_vref = v(vref)
let m_idd = i(vsup)
let m_na = v(xdut.na)
let m_nominal = v(nominal)
let err = 100 * (m_vref / m_nominal - 1)
let idd_ua = -m_idd * 1e6
echo "vref_v = $&m_vref"
echo "vref_err_pct = $&err"
echo "idd_ua = $&idd_ua"
echo "na_v = $&m_na"
.endc
.end
