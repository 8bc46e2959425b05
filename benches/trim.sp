* gruref trim: settled VREF at every code of the present range, the other range at code 64
.include ../ip/gruref.sp
.include ../ip/units.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref c050_6 c050_5 c050_4 c050_3 c050_2 c050_1 c050_0
+ c080_6 c080_5 c080_4 c080_3 c080_2 c080_1 c080_0 gruref

* swept code, set by alter at each stop of the transient, code 64 at power-up
* An alter steps its source with no breakpoint, so each bit reaches the circuit through 0.1 us.
Vbit6 set6 0 dc 1
Vbit5 set5 0 dc 0
Vbit4 set4 0 dc 0
Vbit3 set3 0 dc 0
Vbit2 set2 0 dc 0
Vbit1 set1 0 dc 0
Vbit0 set0 0 dc 0
Rbit6 set6 bit6 10k
Rbit5 set5 bit5 10k
Rbit4 set4 bit4 10k
Rbit3 set3 bit3 10k
Rbit2 set2 bit2 10k
Rbit1 set1 bit1 10k
Rbit0 set0 bit0 10k
Cbit6 bit6 0 10p
Cbit5 bit5 0 10p
Cbit4 bit4 0 10p
Cbit3 bit3 0 10p
Cbit2 bit2 0 10p
Cbit1 bit1 0 10p
Cbit0 bit0 0 10p

* register outputs: the present range follows the sweep, the other stays at 64
Vselect select 0 {range}
B050_6 d050_6 0 V = v(vdd) * ((1 - v(select)) * v(bit6) + v(select))
B050_5 d050_5 0 V = v(vdd) * (1 - v(select)) * v(bit5)
B050_4 d050_4 0 V = v(vdd) * (1 - v(select)) * v(bit4)
B050_3 d050_3 0 V = v(vdd) * (1 - v(select)) * v(bit3)
B050_2 d050_2 0 V = v(vdd) * (1 - v(select)) * v(bit2)
B050_1 d050_1 0 V = v(vdd) * (1 - v(select)) * v(bit1)
B050_0 d050_0 0 V = v(vdd) * (1 - v(select)) * v(bit0)
B080_6 d080_6 0 V = v(vdd) * (v(select) * v(bit6) + (1 - v(select)))
B080_5 d080_5 0 V = v(vdd) * v(select) * v(bit5)
B080_4 d080_4 0 V = v(vdd) * v(select) * v(bit4)
B080_3 d080_3 0 V = v(vdd) * v(select) * v(bit3)
B080_2 d080_2 0 V = v(vdd) * v(select) * v(bit2)
B080_1 d080_1 0 V = v(vdd) * v(select) * v(bit1)
B080_0 d080_0 0 V = v(vdd) * v(select) * v(bit0)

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
* the steps are 0.13 % of VREF, so the default reltol of 1e-3 would blur them
option reltol=1e-4
save v(vref) v(xdut.top) v(xdut.t050) v(select) v(n_out) v(n_t050) i(vsup) v(xdut.xstart.inj) v(xdut.xstart.y)

* power-up at code 64
* A code step leaves a slow tail through the loop (8 % of a step after 14 us in the 0.80 V
* range), so every code is held 40 us and read over its last 2 us.
let hold = 40u
let window = 2u
* The transient ends with the last hold, at 100 us + 128 holds.
let t_now = 100u
stop when time > $&t_now
tran 0.5u 5.22m

* every code from 0 to 127, each settled
let vcode = vector(128)
let tap = vector(128)
let string_top = vector(128)
let drift = vector(128)
let supply = vector(128)
let injecting = vector(128)
shell rm -f trim.dat
let k = 0
while k < 128
  let level = floor(k / 64) - 2 * floor(k / 128)
  alter vbit6 dc=$&level
  let level = floor(k / 32) - 2 * floor(k / 64)
  alter vbit5 dc=$&level
  let level = floor(k / 16) - 2 * floor(k / 32)
  alter vbit4 dc=$&level
  let level = floor(k / 8) - 2 * floor(k / 16)
  alter vbit3 dc=$&level
  let level = floor(k / 4) - 2 * floor(k / 8)
  alter vbit2 dc=$&level
  let level = floor(k / 2) - 2 * floor(k / 4)
  alter vbit1 dc=$&level
  let level = floor(k / 1) - 2 * floor(k / 2)
  alter vbit0 dc=$&level
  let t_now = t_now + hold
  let t_read = t_now - window
  let t_early = t_read - window
  delete all
  if k < 127
    stop when time > $&t_now
  end
  resume

  let m_vref = -1
  let m_early = -1
  let m_top = -1
  let m_tap = -1
  let m_supply = 0
  let m_inj = 1
  let m_injy = 0
  meas tran m_vref avg v(vref) from=$&t_read to=$&t_now
  meas tran m_early avg v(vref) from=$&t_early to=$&t_read
  meas tran m_top avg v(xdut.top) from=$&t_read to=$&t_now
  meas tran m_tap avg v(xdut.t050) from=$&t_read to=$&t_now
  meas tran m_supply avg i(vsup) from=$&t_read to=$&t_now
  meas tran m_inj avg v(xdut.xstart.inj) from=$&t_read to=$&t_now
  meas tran m_injy avg v(xdut.xstart.y) from=$&t_read to=$&t_now
  if m_vref < 0 or m_early < 0 or m_top < 0 or m_tap < 0
    echo "trim: no VREF at code $&k"
    quit 1
  end
  let vcode[k] = m_vref
  let drift[k] = abs(m_vref - m_early)
  let string_top[k] = m_top
  let tap[k] = m_tap
  let supply[k] = -1e6 * m_supply
  let injecting[k] = m_inj - m_injy
  echo "$&k $&m_vref $&m_top $&m_tap" >> trim.dat
  let k = k + 1
end

* every code on the working branch, the start-up idle
let supply_min_ua = vecmin(supply)
let injecting_max_v = vecmax(injecting)
echo "supply_min_ua = $&supply_min_ua"
echo "injecting_max_v = $&injecting_max_v"
if supply_min_ua < 5 or injecting_max_v > 0.2
  echo "trim: the sweep leaves the working branch"
  quit 1
end

* range, steps and carry against code 64
let middle = vcode[64]
let bottom = vcode[0]
let top_code = vcode[127]
let steps = 100 * (vcode[1,127] - vcode[0,126]) / middle
let mean_step = 100 * (top_code - bottom) / (127 * middle)
let low_pct = 100 * (bottom / middle - 1)
let high_pct = 100 * (top_code / middle - 1)
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let carry_steps = steps[63] / mean_step
let rises = step_min_pct gt 0
let drift_steps = vecmax(drift) * 100 / (middle * mean_step)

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
echo "drift_steps = $&drift_steps"
echo "units_tap_64 = $&units_tap"
echo "units_top_64 = $&units_top"
echo "units_err_64 = $&units_err"
.endc
.end
