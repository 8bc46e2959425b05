* gruref pd: PD pulses of 50 us and 1 us after power-up, with the supply current while PD is high
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness

* PD through two kit inverters on VDD: high from 100 to 150 us and from 250 to 251 us
* The start-up with the output filter takes up to about 55 us (slow_cold, 0.80 V range), so the
* first pulse waits 100 us.
Vpd pdin 0 PWL(0 0 100u 0 100.1u {vdd} 150u {vdd} 150.1u 0 250u 0 250.1u {vdd} 251u {vdd} 251.1u 0)
Xpdinv1 pdb pdin vdd 0 sg13g2_inv_1
Xpdinv2 pd pdb vdd 0 sg13g2_inv_1

* the instance's own supply pin, trim cell included
Vidd vdd vdd_dut 0
Xdut vdd_dut 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo pd gruref

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(vref) i(vidd) v(xdut.xstart.inj) v(xdut.xstart.y)
tran 0.5u 351u
let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
wrdata pd.dat v(vref) i(vidd) injecting
.endc
.end
