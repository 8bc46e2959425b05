* gruref trim_steps: the string alone at the working current, top and tap at every code
.include ../ip/gruref_core.sp
.include ../ip/units.sp

Vab ab 0 0.6
Vna ab na 0
Vnb ab nb 0
Iforce 0 top 1u
Xcore na nb top t050 g6 g5 g4 g3 g2 g1 g0 vss gruref_core
Vss vss 0 0
Vsupply vdd 0 {vdd}

* swept code; a set bit opens its switch, so its gate is low
Vcode code 0 64
Bg6 g6 0 V = v(vdd) * (1 - (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6)))
Bg5 g5 0 V = v(vdd) * (1 - (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6)))
Bg4 g4 0 V = v(vdd) * (1 - (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6)))
Bg3 g3 0 V = v(vdd) * (1 - (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6)))
Bg2 g2 0 V = v(vdd) * (1 - (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6)))
Bg1 g1 0 V = v(vdd) * (1 - (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6)))
Bg0 g0 0 V = v(vdd) * (1 - (v(code) - 2 * floor(v(code) / 2 + 1e-6)))

.control
set num_threads=1
set wr_singlescale
option reltol=1e-6

* working current at the corner temperature, code 64
dc vab 0.35 0.85 1m
let unbalance = i(vna) - i(vnb)
let branch = i(vna)
meas dc m_work find branch when unbalance=0 cross=last
alter iforce dc = $&m_work
let work_ua = m_work * 1e6
set work_ua = $&work_ua

* every code, each point solved from its neighbour's
dc vcode 0 127 1
let middle_top = top[64]
let middle_tap = t050[64]
let steps_080 = 100 * (top[1,127] - top[0,126]) / middle_top
let steps_050 = 100 * (t050[1,127] - t050[0,126]) / middle_tap
let mean_080 = 100 * (top[127] - top[0]) / (127 * middle_top)
let mean_050 = 100 * (t050[127] - t050[0]) / (127 * middle_tap)
let step_max_050_pct = vecmax(steps_050)
let step_max_080_pct = vecmax(steps_080)
let step_min_050_pct = vecmin(steps_050)
let step_min_080_pct = vecmin(steps_080)
let carry_050_steps = steps_050[63] / mean_050
let carry_080_steps = steps_080[63] / mean_080
echo "work_ua = $work_ua"
echo "step_max_050_pct = $&step_max_050_pct"
echo "step_max_080_pct = $&step_max_080_pct"
echo "step_min_050_pct = $&step_min_050_pct"
echo "step_min_080_pct = $&step_min_080_pct"
echo "carry_050_steps = $&carry_050_steps"
echo "carry_080_steps = $&carry_080_steps"
wrdata trim_steps.dat t050 top
.endc
.end
