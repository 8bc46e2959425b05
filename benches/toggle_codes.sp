* gruref toggle_codes: RANGE up at 150 us and down at 300 us with the two trim codes apart
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Vrange rin 0 PWL(0 0 150u 0 150.1u {vdd} 300u {vdd} 300.1u 0)
Xh vsrc rin vdd range vref hi lo harness

* code050 = 0 and code080 = 127, so every section switches on both edges
Xdut vdd 0 range vref lo lo lo lo lo lo lo hi hi hi hi hi hi hi gruref

* With the codes apart the step collapses ("timestep too small" in the first Q2 device) as the
* harness inverter begins to switch, with every core node still at rest. A charge tolerance of
* 10 pC got the nominal run through, but not every mismatch sample (design review T7).
.option method=gear reltol=1e-4 chgtol=1e-11
.control
set num_threads=1
set wr_singlescale
save v(vref) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y)
tran 0.1u 450u
meas tran m_rise_level find v(vref) at=298u
meas tran m_fall_level find v(vref) at=448u
let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
meas tran m_pull_max max injecting from=100u to=450u
echo "vref_high_v = $&m_rise_level"
echo "vref_low_v = $&m_fall_level"
echo "startup_pull_max_v = $&m_pull_max"
linearize v(vref)
wrdata toggle.dat v(vref)
.endc
.end
