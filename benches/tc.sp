* gruref tc: VREF over -20 to 85 C, each point the settled end of a power-up transient
.include ../ip/gruref.sp
.include harness.sp

* 10 us supply ramp from 0 V, as the startup bench, since the loop also has a zero-current state
Vsup vsrc 0 PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo gruref

.control
set num_threads=1
save v(vref) v(xdut.na) i(vsup)

* One power-up transient at each temperature, read at its end. Since the trim cell's muxes went
* in, the held-supply power-up behind each operating point (optran) stalled with "timestep too
* small" at some temperatures; the ramped supply of the startup bench does not. The 0.80 V
* range in the cold still moves 17 uV between 60 and 70 us, and about 0.2 uV after 100 us, so
* each run lasts 120 us and VREF must move under 5 uV over the last 20 us (0.1 ppm/C of the box).
shell rm -f tc.dat
foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$celsius
  tran 0.1u 120u
  meas tran vlate find v(vref) at=100u
  meas tran vout find v(vref) at=120u
  meas tran vbe1 find v(xdut.na) at=120u
  meas tran isup find i(vsup) at=120u
  let supply_ua = -isup * 1e6
  let settle_uv = abs(vout - vlate) * 1e6
  if supply_ua < 3
    echo "tc: no working state at $celsius C"
    quit 1
  end
  if settle_uv > 5
    echo "tc: VREF moved $&settle_uv uV over the last 20 us at $celsius C"
    quit 1
  end
  echo "$celsius $&vout $&vbe1" >> tc.dat
  destroy all
end
.endc
.end
