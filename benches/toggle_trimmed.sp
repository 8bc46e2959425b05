* gruref toggle_trimmed: RANGE edges of a trimmed part, code050 and code080 apart
* Its row has no range, so the deck drives RANGE through both values itself.
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref c050_6 c050_5 c050_4 c050_3 c050_2 c050_1 c050_0
+ c080_6 c080_5 c080_4 c080_3 c080_2 c080_1 c080_0 lo gruref

* edges: 100 us 0 to 127, 160 us 127 to 0, 220 us 0 to 63, 280 us 63 to 64, 340 us 64 to 63
Vrange rin 0 PWL(0 0 100u 0 100.1u {vdd} 160u {vdd} 160.1u 0 220u 0 220.1u {vdd}
+ 280u {vdd} 280.1u 0 340u 0 340.1u {vdd})

* loaded codes, changed only while the other range is selected
* code050 is 0, then 64 from 250 us; code080 is 127, then 63 from 190 us
Vbit050 bit050 0 PWL(0 0 250u 0 250.1u 1)
Vbit080 bit080 0 PWL(0 1 190u 1 190.1u 0)

* register outputs follow VDD through the flip-flops' output resistance
B050_6 d050_6 0 V = v(vdd) * v(bit050)
B080_6 d080_6 0 V = v(vdd) * v(bit080)
R050_6 d050_6 c050_6 2k
R080_6 d080_6 c080_6 2k
R050_5 lo c050_5 2k
R050_4 lo c050_4 2k
R050_3 lo c050_3 2k
R050_2 lo c050_2 2k
R050_1 lo c050_1 2k
R050_0 lo c050_0 2k
R080_5 hi c080_5 2k
R080_4 hi c080_4 2k
R080_3 hi c080_3 2k
R080_2 hi c080_2 2k
R080_1 hi c080_1 2k
R080_0 hi c080_0 2k

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(vref) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y)
* steps free up to 0.5 us between the edges; the measure reads a 0.1 us grid
tran 0.1u 400u 0 0.5u

* G excursion and start-up drive over every edge
meas tran m_g_rest find v(xdut.g) at=99u
meas tran m_g_max max v(xdut.g) from=100u to=400u
meas tran m_g_min min v(xdut.g) from=100u to=400u
let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
meas tran m_pull_max max injecting from=90u to=400u
let up = m_g_max - m_g_rest
let down = m_g_rest - m_g_min
compose excursions values $&up $&down
let g_excursion_mv = 1000 * vecmax(excursions)
echo "g_excursion_mv = $&g_excursion_mv"
echo "startup_pull_max_v = $&m_pull_max"

* settled VREF before each edge
meas tran m_050_000 find v(vref) at=98u
meas tran m_080_127 find v(vref) at=158u
meas tran m_050_000b find v(vref) at=218u
meas tran m_080_063 find v(vref) at=278u
meas tran m_050_064 find v(vref) at=338u
meas tran m_080_063b find v(vref) at=398u
echo "vref_050_code000_v = $&m_050_000b"
echo "vref_080_code127_v = $&m_080_127"
echo "vref_080_code063_v = $&m_080_063b"
echo "vref_050_code064_v = $&m_050_064"

linearize v(vref)
wrdata toggle_trimmed.dat v(vref)
.endc
.end
