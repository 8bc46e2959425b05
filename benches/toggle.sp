* gruref toggle: RANGE up at 150 us and down at 300 us into 5 pF
* Its row has no range, so the deck drives RANGE through both values itself.
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Vrange rin 0 PWL(0 0 150u 0 150.1u {vdd} 300u {vdd} 300.1u 0)
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(vref) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y)
* steps free up to 0.5 us between the edges; the measure reads a 0.1 us grid
tran 0.1u 450u 0 0.5u
meas tran m_g_rise_max max v(xdut.g) from=150u to=300u
meas tran m_g_rise_min min v(xdut.g) from=150u to=300u
meas tran m_g_fall_max max v(xdut.g) from=300u to=450u
meas tran m_g_fall_min min v(xdut.g) from=300u to=450u
meas tran m_g_rest find v(xdut.g) at=149u
let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
meas tran m_pull_max max injecting from=100u to=450u
let up_rise = m_g_rise_max - m_g_rest
let down_rise = m_g_rest - m_g_rise_min
let up_fall = m_g_fall_max - m_g_rest
let down_fall = m_g_rest - m_g_fall_min
compose excursions values $&up_rise $&down_rise $&up_fall $&down_fall
let g_excursion_mv = 1000 * vecmax(excursions)
echo "g_excursion_mv = $&g_excursion_mv"
echo "startup_pull_max_v = $&m_pull_max"
linearize v(vref)
wrdata toggle.dat v(vref)
.endc
.end
