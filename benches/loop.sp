* gruref loop: loop gain broken at the amplifier output, both feedback paths closed (Tian)
.include ../ip/gruref.sp
.include gruref_open.sp
.include harness.sp

* 10 us supply ramp from 0 V for the power-up, the DC value for the operating point
Vsup vsrc 0 DC {vdd} PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gamp g gruref_open

* probe: series voltage and shunt current injection, one at a time
Vinj g gamp DC 0 AC 1
Iinj 0 gamp DC 0 AC 0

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

* AC from a DC solve seeded with that state, in a fresh copy of the circuit, since every npn13G2
* keeps its last transient step's capacitor conductances (gruref/nodeset.py)
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp powerup.raw dc.sp
source dc.sp
option klu pivrel=0.5 reltol=1e-6
op
let supply_v = v(vsrc)
let vout = v(vref)
let sense = v(xdut.xstart.vs)
let headroom = v(vdd) - v(g)
let pull = v(xdut.xstart.inj) - v(xdut.xstart.y)
echo "$&supply_v $&vout $&sense $&headroom $&pull" >> state.dat
ac dec 40 10 100meg
let va = v(gamp)
let vb = v(g)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 100meg
let iv = i(vinj)
let tv = -ac1.va / ac1.vb
let ti = -(1 + iv) / iv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
if dc_gain_db < 20
  echo "loop: no loop gain, so the bias point is wrong"
  quit 1
end
meas ac m_ugf when loop_db=0 fall=1
meas ac m_phase find loop_deg at=m_ugf
let pm_deg = 180 + m_phase
let ugf_khz = m_ugf / 1000
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
set wr_singlescale
wrdata loop.dat loop_db loop_deg

* DC loop gain again with the mirror's vcas held quiet, which opens the path through the cascodes
alter @l.xdut.lquiet[inductance]=1e9
alter @c.xdut.cquiet[capacitance]=1
alter @iinj[acmag]=0
alter @vinj[acmag]=1
ac dec 40 10 100
let va = v(gamp)
let vb = v(g)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 100
let iv = i(vinj)
let tv = -ac3.va / ac3.vb
let ti = -(1 + iv) / iv
let quiet = (tv * ti - 1) / (tv + ti + 2)
let dc_gain_quiet_db = db(quiet)[0]
echo "dc_gain_quiet_db = $&dc_gain_quiet_db"
.endc
.end
