* gruref trim: VREF at every code of the present range, the other range at code 64
.include ../ip/gruref.sp
.include ../ip/units.sp
.include harness.sp

* 10 us supply ramp from 0 V for the power-up, the DC value for the operating points
Vsup vsrc 0 DC {vdd} PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref c050_6 c050_5 c050_4 c050_3 c050_2 c050_1 c050_0
+ c080_6 c080_5 c080_4 c080_3 c080_2 c080_1 c080_0 lo gruref

* swept code of the present range, code 0 at power-up
Vcode code 0 0

* register outputs: the present range follows the code, the other stays at 64
Vselect select 0 {range}

B050_6 d050_6 0 V = v(vdd) * ((1 - v(select)) * (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6)) + v(select))
B050_5 d050_5 0 V = v(vdd) * (1 - v(select)) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
B050_4 d050_4 0 V = v(vdd) * (1 - v(select)) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
B050_3 d050_3 0 V = v(vdd) * (1 - v(select)) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
B050_2 d050_2 0 V = v(vdd) * (1 - v(select)) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
B050_1 d050_1 0 V = v(vdd) * (1 - v(select)) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
B050_0 d050_0 0 V = v(vdd) * (1 - v(select)) * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
B080_6 d080_6 0 V = v(vdd) * (v(select) * (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6)) + (1 - v(select)))
B080_5 d080_5 0 V = v(vdd) * v(select) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
B080_4 d080_4 0 V = v(vdd) * v(select) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
B080_3 d080_3 0 V = v(vdd) * v(select) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
B080_2 d080_2 0 V = v(vdd) * v(select) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
B080_1 d080_1 0 V = v(vdd) * v(select) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
B080_0 d080_0 0 V = v(vdd) * v(select) * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))

* flip-flop output resistance
R050_6 d050_6 c050_6 2k
R050_5 d050_5 c050_5 2k
R050_4 d050_4 c050_4 2k
R050_3 d050_3 c050_3 2k
R050_2 d050_2 c050_2 2k
R050_1 d050_1 c050_1 2k
R050_0 d050_0 c050_0 2k
R080_6 d080_6 c080_6 2k
R080_5 d080_5 c080_5 2k
R080_4 d080_4 c080_4 2k
R080_3 d080_3 c080_3 2k
R080_2 d080_2 c080_2 2k
R080_1 d080_1 c080_1 2k
R080_0 d080_0 c080_0 2k

* unit counts as node voltages, so the control block can read them
Vn_out n_out 0 {n_out}
Vn_t050 n_t050 0 {n_t050}

.option method=gear
.control
set num_threads=1
* KLU for the power-up and the DC solves, in half the time of Sparse 1.3; pivots of at least half
* their column, with which every operating-point run went through (doc/failures.rst)
option klu pivrel=0.5

* power-up transient at code 0, since the loop also has a zero-current state
tran 0.1u 120u 115u 1u
set filetype=ascii
write powerup.raw
let last = length(time) - 1
let vout = v(vref)[last]
let sense = v(xdut.xstart.vs)[last]
let headroom = v(vdd)[last] - v(xdut.g)[last]
let pull = v(xdut.xstart.inj)[last] - v(xdut.xstart.y)[last]
echo "0 $&vout $&sense $&headroom $&pull" > state.dat

* every code from 0 to 127, each DC solve seeded with the code before
* The steps are 0.13 % of VREF, so the solves run at a reltol of 1e-6.
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp powerup.raw dc.sp
source dc.sp
option klu pivrel=0.5 reltol=1e-6
save v(vref) v(xdut.top) v(xdut.t050) v(select) v(n_out) v(n_t050) i(vsup) v(vdd) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y) v(xdut.xstart.vs)
dc vcode 0 127 1
let sense = v(xdut.xstart.vs)
let headroom = v(vdd) - v(xdut.g)
let pull = v(xdut.xstart.inj) - v(xdut.xstart.y)
set wr_singlescale
set appendwrite
wrdata state.dat v(vref) sense headroom pull
unset appendwrite
shell rm -f trim.dat
wrdata trim.dat v(vref) v(xdut.top) v(xdut.t050)

* every code on the working branch, the start-up idle
let supply_min_ua = vecmin(-1e6 * i(vsup))
let injecting_max_v = vecmax(pull)
echo "supply_min_ua = $&supply_min_ua"
echo "injecting_max_v = $&injecting_max_v"
if supply_min_ua < 5 or injecting_max_v > 0.2
  echo "trim: the sweep leaves the working branch"
  quit 1
end

* range, steps and carry against code 64
let level = v(vref)
let string_top = v(xdut.top)
let tap = v(xdut.t050)
let middle = level[64]
let bottom = level[0]
let top_code = level[127]
let steps = 100 * (level[1,127] - level[0,126]) / middle
let mean_step = 100 * (top_code - bottom) / (127 * middle)
let low_pct = 100 * (bottom / middle - 1)
let high_pct = 100 * (top_code / middle - 1)
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let carry_steps = steps[63] / mean_step
let rises = step_min_pct gt 0

* units below each output at code 64, from the units between the tap and the top
let between = v(n_out)[0] - v(n_t050)[0]
let units_tap = between * tap[64] / (string_top[64] - tap[64])
let units_top = between * string_top[64] / (string_top[64] - tap[64])
let present = v(select)[0]
let units_err = (1 - present) * (units_tap - v(n_t050)[0]) + present * (units_top - v(n_out)[0])

echo "vref_code0_v = $&bottom"
echo "vref_code64_v = $&middle"
echo "vref_code127_v = $&top_code"
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "mean_step_pct = $&mean_step"
echo "carry_steps = $&carry_steps"
echo "rises = $&rises"
echo "units_tap_64 = $&units_tap"
echo "units_top_64 = $&units_top"
echo "units_err_64 = $&units_err"
.endc
.end
