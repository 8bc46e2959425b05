* gruref noise: output noise from 10 Hz to 100 kHz, 0.80 V range
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 DC {vdd} AC 1
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo gruref

.control
set num_threads=1
* power-up transient to the working state, since the loop also has a zero-current state
* Coarser steps stalled at random once the trim cell's muxes were in (0.1 us often, 0.05 us now and then).
optran 0 0 0 0.02u 100u 0
op
print all > solution.txt

* Noise from a DC solve started at that state. Straight after the transient, every npn13G2 still
* carries its last step's capacitor conductances (gruref/nodeset.py), and the noise follows the step.
shell rm -f dc.sp
shell python3 $ROOT/gruref/nodeset.py run.sp solution.txt dc.sp
source dc.sp
noise v(vref) vsup dec 20 10 100k
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
