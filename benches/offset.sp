* gruref offset: VREF move in both ranges for 1 mV at the na input of the amplifier
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 {vdd}
Erange rin 0 vsrc 0 0
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.control
set num_threads=1

* power-up transient as the operating point, since the loop also has a zero-current state
* Coarser steps stalled at random once the trim cell's muxes were in (0.1 us often, 0.05 us now and then).
optran 0 0 0 0.02u 100u 0
option reltol=1e-6
op
alter @n.xdut.xamp.xmin1.nsg13_lv_nmos[delvto] = 1e-3
op

* the string top is VREF of the 0.80 V range and the tap that of the 0.50 V range
let shift_080 = 1000 * abs(op2.v(xdut.top) - op1.v(xdut.top))
let shift_050 = 1000 * abs(op2.v(xdut.t050) - op1.v(xdut.t050))
echo "shift_080_mv_per_mv = $&shift_080"
echo "shift_050_mv_per_mv = $&shift_050"
.endc
.end
