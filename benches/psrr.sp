* gruref psrr: VREF at 1.14 and 1.32 V, with the M3 to M1 current ratio
.include ../ip/gruref.sp
.include gruref_open.sp
.include harness.sp

* 10 us supply ramp from 0 V for the power-up, the DC value for the operating points
Vsup vsrc 0 DC {vdd} PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gamp g gruref_open
Vclosed g gamp 0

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
let headroom = v(vdd)[last] - v(g)[last]
let pull = v(xdut.xstart.inj)[last] - v(xdut.xstart.y)[last]
echo "$&supply_v $&vout $&sense $&headroom $&pull" > state.dat
set nominal = "$&supply_v"

* DC solves seeded with that state, at its own supply and then at both ends of the range
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp powerup.raw dc.sp
source dc.sp
option klu pivrel=0.5 reltol=1e-6
foreach supply $nominal 1.14 1.32
  alter vsup dc=$supply
  op
  let vout = v(vref)
  let sense = v(xdut.xstart.vs)
  let headroom = v(vdd) - v(g)
  let pull = v(xdut.xstart.inj) - v(xdut.xstart.y)
  echo "$supply $&vout $&sense $&headroom $&pull" >> state.dat
end

* op2 and op3 hold the 1.14 V and 1.32 V solutions
let vref_low = op2.v(vref)
let vref_high = op3.v(vref)
let ratio_low = op2.i(v.xdut.vm3) / op2.i(v.xdut.vm1)
let ratio_high = op3.i(v.xdut.vm3) / op3.i(v.xdut.vm1)
let ratio_change_pct = 100 * (ratio_high / ratio_low - 1)
let step_mv = 1000 * (vref_high - vref_low)
let psrr_db = 20 * log10(0.18 / abs(vref_high - vref_low))
echo "vref_low_v = $&vref_low"
echo "vref_step_mv = $&step_mv"
echo "m3_m1_change_pct = $&ratio_change_pct"
echo "psrr_db = $&psrr_db"
.endc
.end
