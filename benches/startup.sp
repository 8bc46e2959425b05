* gruref startup: 10 us supply ramp from 0 V, with the amplifier input pair skewed both ways
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 10u {vdd})
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(vref) v(xdut.xstart.inj) v(xdut.xstart.y)

* nominal pair, then 2.4 mV on the na side each way, 4 sigma of the input offset
foreach skew 0 2.4e-3 -2.4e-3
  alter @n.xdut.xamp.xmin1.nsg13_lv_nmos[delvto] = $skew
  * steps free up to 0.5 us once VREF has settled; the measure reads a 0.1 us grid
  tran 0.1u 200u 0 0.5u

  * VSG of the injection switch, which conducts above about 0.2 V
  let injecting = v(xdut.xstart.inj) - v(xdut.xstart.y)
  linearize v(vref) injecting
  wrdata startup_$skew v(vref) injecting
  destroy all
end
.endc
.end
