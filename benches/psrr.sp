* gruref psrr: VREF at 1.14 and 1.32 V, with the M3 to M1 current ratio
.include ../ip/gruref.sp
.include gruref_open.sp
.include harness.sp

Vsup vsrc 0 {vdd}
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo gamp g gruref_open
Vclosed g gamp 0

.control
set num_threads=1
* power-up transient as the operating point, since the loop also has a zero-current state
* Coarser steps stalled at random once the trim cell's muxes were in (0.1 us often, 0.05 us now and then).
optran 0 0 0 0.02u 100u 0
option reltol=1e-6
alter vsup dc=1.14
op
alter vsup dc=1.32
op
let vref_low = op1.v(vref)
let vref_high = op2.v(vref)
let ratio_low = op1.i(v.xdut.vm3) / op1.i(v.xdut.vm1)
let ratio_high = op2.i(v.xdut.vm3) / op2.i(v.xdut.vm1)
let ratio_change_pct = 100 * (ratio_high / ratio_low - 1)
let step_mv = 1000 * (vref_high - vref_low)
let psrr_db = 20 * log10(0.18 / abs(vref_high - vref_low))
if vref_low < 0.3 or vref_high < 0.3
  echo "psrr: VREF is not in the working state"
  quit 1
end
echo "vref_low_v = $&vref_low"
echo "vref_step_mv = $&step_mv"
echo "m3_m1_change_pct = $&ratio_change_pct"
echo "psrr_db = $&psrr_db"
.endc
.end
