* gruref loop: loop gain broken at the amplifier output, both feedback paths closed (Tian)
.include ../ip/gruref.sp
.include gruref_open.sp
.include harness.sp

Vsup vsrc 0 {vdd}
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo gamp g gruref_open

* probe: series voltage and shunt current injection, one at a time
Vinj g gamp DC 0 AC {vac}
Iinj 0 gamp DC 0 AC {iac}
.param vac=1 iac=0

.control
set num_threads=1
* power-up transient to the working state, since the loop also has a zero-current state
* Coarser steps stalled at random once the trim cell's muxes were in (0.1 us often, 0.05 us now and then).
optran 0 0 0 0.02u 100u 0
op
print all > solution.txt

* AC from a DC solve started at that state. Straight after the transient, every npn13G2 still
* carries its last step's capacitor conductances (gruref/nodeset.py), and the phase follows the step.
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp solution.txt dc.sp
source dc.sp
ac dec 40 10 100meg
let va = v(gamp)
let vb = v(g)
alterparam vac=0
alterparam iac=1
reset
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
.endc
.end
