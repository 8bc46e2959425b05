* gruref switches: closed-switch resistance and open-switch leakage of the trim sections
.include ../ip/gruref_core.sp
.include ../ip/units.sp

Vab ab 0 0.6
Vna ab na 0
Vnb ab nb 0
Iforce 0 top 1u
Xcore na nb top t050 g6 g5 g4 g3 g2 g1 g0 vss gruref_core
Vss vss 0 0
Vg6 g6 0 0
Vg5 g5 0 {vdd}
Vg4 g4 0 {vdd}
Vg3 g3 0 {vdd}
Vg2 g2 0 {vdd}
Vg1 g1 0 {vdd}
Vg0 g0 0 {vdd}
Vsupply vdd 0 {vdd}

* unit counts as node voltages, so the control block can read them
Vabove above 0 {n_out - middle_units}
Vmiddle middle 0 {middle_units}
Vlower lower 0 {weight_b0 + weight_b1 + weight_b2 + weight_b3 + weight_b4 + weight_b5}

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

* middle code 64: b6 in, b0 to b5 shorted
op
let above = v(above)
set above = $&above
let middle = v(middle)
set middle = $&middle
let lower = v(lower)
set lower = $&lower
let unit = (v(top) - v(xcore.sbot)) / ($above * $work)
set unit = $&unit
let closed_units = v(xcore.tb5) / ($work * unit)
let leak_064 = 1000 * ($middle * $work * unit - (v(xcore.sbot) - v(xcore.tb5)))
echo "closed_units_064 = $&closed_units"
echo "leak_mv_064 = $&leak_064"

* the six closed switches at both ends of the supply range, since their gates follow VDD
alter vg5 dc = 1.14
alter vg4 dc = 1.14
alter vg3 dc = 1.14
alter vg2 dc = 1.14
alter vg1 dc = 1.14
alter vg0 dc = 1.14
op
let closed_low = v(xcore.tb5) / ($work * $unit)
set closed_low = $&closed_low
alter vg5 dc = 1.32
alter vg4 dc = 1.32
alter vg3 dc = 1.32
alter vg2 dc = 1.32
alter vg1 dc = 1.32
alter vg0 dc = 1.32
op
let closed_high = v(xcore.tb5) / ($work * $unit)
let closed_change = $closed_low - closed_high
echo "closed_units_064_low = $closed_low"
echo "closed_units_064_high = $&closed_high"
echo "closed_change_units = $&closed_change"

* code 63: b6 shorted, b0 to b5 in
alter vg6 dc = $level
alter vg5 dc = 0
alter vg4 dc = 0
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0
op
let unit = (v(top) - v(xcore.sbot)) / ($above * $work)
let closed_units = (v(xcore.sbot) - v(xcore.tb5)) / ($work * unit)
let leak_063 = 1000 * ($lower * $work * unit - v(xcore.tb5))
echo "closed_units_063 = $&closed_units"
echo "leak_mv_063 = $&leak_063"

* code 127: every section in
alter vg6 dc = 0
op
let unit = (v(top) - v(xcore.sbot)) / ($above * $work)
let leak_127 = 1000 * (($lower + $middle) * $work * unit - v(xcore.sbot))
echo "leak_mv_127 = $&leak_127"
.endc
.end
