* gruref tc: VREF over -20 to 85 C from a checked operating point
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 {vdd}
Erange rin 0 vsrc 0 {range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo hi lo lo lo lo lo gruref

.control
set num_threads=1

* power-up transient as each operating point, since the loop also has a zero-current state
* 60 us is past the slowest start-up (35 us at slow_cold), and a transient at each of the 22
* temperatures is the slow part with the extracted core. Once the trim cell's muxes were in, the
* transient stalled at some temperatures at a 0.1 us step and still does now and then at 0.05 us.
* The 0.02 us of the other benches would take 22 points past the time-out.
optran 0 0 0 0.05u 60u 0
option reltol=1e-6

* one operating point each 5 C, each checked by its supply current, with VBE1 beside VREF
shell rm -f tc.dat
foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$celsius
  op
  let supply_ua = -i(vsup) * 1e6
  if supply_ua < 3
    echo "tc: no working state at $celsius C"
    quit 1
  end
  let vout = v(vref)
  let vbe1 = v(xdut.na)
  echo "$celsius $&vout $&vbe1" >> tc.dat
end
.endc
.end
