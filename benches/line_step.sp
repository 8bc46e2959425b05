* gruref line_step: VDD steps 1.14 to 1.32 V and back, each edge in 100 ns
.include ../ip/gruref.sp
.include harness.sp

* 10 us power-up ramp to 1.14 V, then up at 100 us and down at 130 us at the source behind 10 ohm and 1 nH
Vsup vsrc 0 PWL(0 0 10u 1.14 100u 1.14 100.1u 1.32 130u 1.32 130.1u 1.14)
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.control
set num_threads=1
set wr_singlescale
save v(vref) v(vdd)
* steps free up to 0.5 us; the supply edges are breakpoints of the source
tran 0.1u 160u 0 0.5u
wrdata line_step.dat v(vref) v(vdd)
.endc
.end
