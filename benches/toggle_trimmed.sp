* gruref toggle_trimmed: RANGE up at 150 us and down at 300 us with the two trim codes apart
* Its row has no range, so the deck drives RANGE through both values itself.
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Vrange rin 0 PWL(0 0 150u 0 150.1u {vdd} 300u {vdd} 300.1u 0)
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref c050_6 c050_5 c050_4 c050_3 c050_2 c050_1 c050_0
+ c080_6 c080_5 c080_4 c080_3 c080_2 c080_1 c080_0 gruref

* loaded codes, lowest against highest first
.param code050=0 code080=127

* register outputs follow VDD through the flip-flops' output resistance
B050_6 d050_6 0 V = v(vdd) * {floor(code050 / 64) - 2 * floor(code050 / 128)}
B050_5 d050_5 0 V = v(vdd) * {floor(code050 / 32) - 2 * floor(code050 / 64)}
B050_4 d050_4 0 V = v(vdd) * {floor(code050 / 16) - 2 * floor(code050 / 32)}
B050_3 d050_3 0 V = v(vdd) * {floor(code050 / 8) - 2 * floor(code050 / 16)}
B050_2 d050_2 0 V = v(vdd) * {floor(code050 / 4) - 2 * floor(code050 / 8)}
B050_1 d050_1 0 V = v(vdd) * {floor(code050 / 2) - 2 * floor(code050 / 4)}
B050_0 d050_0 0 V = v(vdd) * {code050 - 2 * floor(code050 / 2)}
B080_6 d080_6 0 V = v(vdd) * {floor(code080 / 64) - 2 * floor(code080 / 128)}
B080_5 d080_5 0 V = v(vdd) * {floor(code080 / 32) - 2 * floor(code080 / 64)}
B080_4 d080_4 0 V = v(vdd) * {floor(code080 / 16) - 2 * floor(code080 / 32)}
B080_3 d080_3 0 V = v(vdd) * {floor(code080 / 8) - 2 * floor(code080 / 16)}
B080_2 d080_2 0 V = v(vdd) * {floor(code080 / 4) - 2 * floor(code080 / 8)}
B080_1 d080_1 0 V = v(vdd) * {floor(code080 / 2) - 2 * floor(code080 / 4)}
B080_0 d080_0 0 V = v(vdd) * {code080 - 2 * floor(code080 / 2)}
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

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(vref) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y)

* code050 = 0 against code080 = 127, then 64 against 63 across the major carry
foreach pair far carry
  tran 0.1u 450u
  meas tran m_g_rest find v(xdut.g) at=149u
  meas tran m_g_max max v(xdut.g) from=150u to=450u
  meas tran m_g_min min v(xdut.g) from=150u to=450u
  let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
  meas tran m_pull_max max injecting from=100u to=450u
  meas tran m_high find v(vref) at=298u
  meas tran m_low find v(vref) at=448u
  let up = m_g_max - m_g_rest
  let down = m_g_rest - m_g_min
  compose excursions values $&up $&down
  let excursion = 1000 * vecmax(excursions)
  echo "vref_high_$pair""_v = $&m_high"
  echo "vref_low_$pair""_v = $&m_low"
  echo "g_excursion_$pair""_mv = $&excursion"
  echo "startup_pull_max_$pair""_v = $&m_pull_max"
  linearize v(vref)
  wrdata toggle_$pair.dat v(vref)
  destroy all
  alterparam code050=64
  alterparam code080=63
  reset
end
.endc
.end
