* gruref release: start-up release threshold against the working current, loop opened at g
.include ../ip/gruref.sp
.include gruref_open.sp
.include harness.sp

Vsup vsrc 0 {vdd}
Erange rin 0 vsrc 0 0
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gamp g gruref_open

* g forced, the amplifier output tied to it so its bias follows
Vg g 0 1.32
Vtie gamp g 0

.control
set num_threads=1
dc vg 1.32 0.3 -0.001
let mirror = i(v.xdut.vm3)
let unbalance = v(xdut.nb) - v(xdut.na)

* VSG of the injection switch, which conducts above about 0.2 V
let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
meas dc m_work find mirror when unbalance=0 cross=last
meas dc m_release find mirror when injecting=0.2 fall=last
let release_pct = 100 * m_release / m_work
let work_ua = 1e6 * m_work
echo "work_ua = $&work_ua"
echo "release_pct = $&release_pct"
.endc
.end
