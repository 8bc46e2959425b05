* gruref switches: closed-switch resistance and open-switch leakage of the trim sections
.include ../ip/gruref_core.sp

Vab ab 0 0.6
Vna ab na 0
Vnb ab nb 0
Iforce 0 top 1u
Xcore na nb top t050 g5 g4 g3 g2 g1 g0 vss gruref_core
Vss vss 0 0
Vg5 g5 0 0
Vg4 g4 0 {vdd}
Vg3 g3 0 {vdd}
Vg2 g2 0 {vdd}
Vg1 g1 0 {vdd}
Vg0 g0 0 {vdd}
Vsupply vdd 0 {vdd}

.control
set num_threads=1
option reltol=1e-6

* working current at the corner temperature
dc vab 0.35 0.85 1m
let unbalance = i(vna) - i(vnb)
let branch = i(vna)
meas dc m_work find branch when unbalance=0 cross=last
alter iforce dc = $&m_work
let level = v(vdd)[0]
set level = $&level
set work = $&m_work

* middle code: b5 in, the rest shorted
op
let unit = (v(top) - v(xcore.sbot)) / (88 * $work)
let closed_units = (v(xcore.sbot) - v(xcore.tb5)) / ($work * unit)
let leak_032 = 1000 * (8 * $work * unit - v(xcore.tb5))
echo "closed_units_032 = $&closed_units"
echo "leak_mv_032 = $&leak_032"

* code 31: b5 shorted, b0 to b4 in
alter vg5 dc = $level
alter vg4 dc = 0
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0
op
let unit = (v(top) - v(xcore.sbot)) / (88 * $work)
let closed_units = v(xcore.tb5) / ($work * unit)
let leak_031 = 1000 * (7.75 * $work * unit - (v(xcore.sbot) - v(xcore.tb5)))
echo "closed_units_031 = $&closed_units"
echo "leak_mv_031 = $&leak_031"

* code 63: every section in
alter vg5 dc = 0
op
let unit = (v(top) - v(xcore.sbot)) / (88 * $work)
let leak_063 = 1000 * (15.75 * $work * unit - v(xcore.sbot))
echo "leak_mv_063 = $&leak_063"
.endc
.end
