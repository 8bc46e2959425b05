* gruref amp_gain: open-loop DC gain of the error amplifier alone, loaded by the mirror gates
.include ../ip/gruref_amp.sp

.param vin=0.6 vshift=0.145

Vsup vdd 0 {vdd}
Xamp vdd 0 inp inn g vcas nbias 0 gruref_amp

* inputs at the core node voltage, AC on inp (nb in the circuit)
Vinp inp 0 DC {vin} AC 1

* servo: a unity feedback from g to inn through 1 GH holds g near its working point
* at DC and opens above a few uHz, because 1 F grounds inn for AC
Lservo g gs 1e9
Vshift gs inn {vshift}
Cservo inn 0 1

* M1 to M3 gates and the start-up's two sense gates on g, cascode gates on vcas
XM1 s1 g vdd vdd sg13_lv_pmos w=16u l=8u ng=16
XM2 s1 g vdd vdd sg13_lv_pmos w=16u l=8u ng=16
XM3 s1 g vdd vdd sg13_lv_pmos w=16u l=8u ng=16
XMs s2 g vdd vdd sg13_lv_pmos w=2u l=8u ng=2
XMq s2 g vdd vdd sg13_lv_pmos w=2u l=8u ng=2
Vs1 s1 0 {vdd - 0.25}
Vs2 s2 0 {vdd - 0.4}
Cw_g g 0 140f
Cw_vcas vcas 0 40f

.control
set num_threads=1
op
let g_v = v(g)
let inn_v = v(inn)
echo "g_v = $&g_v"
echo "inn_v = $&inn_v"
if g_v < 0.3 or g_v > 1.1
  echo "amp_gain: g is not at a working point"
  quit 1
end
ac dec 20 1 10meg
let gain_db = db(v(g))
let amp_dc_gain_db = gain_db[0]
meas ac m_ugf when gain_db=0 fall=1
let ugf_khz = m_ugf / 1000
echo "amp_dc_gain_db = $&amp_dc_gain_db"
echo "amp_ugf_khz = $&ugf_khz"
.endc
.end
