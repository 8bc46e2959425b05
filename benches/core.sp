* gruref core: string top and tap over temperature, at the current where na and nb carry equal currents
.include ../ip/gruref_core.sp

* na and nb held at one voltage, each through its own ammeter, and that voltage servoed until
* both carry one current, as the amplifier holds them in the reference. Above the balance the
* one-transistor branch na carries more, its current growing with VBE alone against the eight
* transistors and resistor of nb, so lowering the voltage as i(na) - i(nb) grows is negative
* feedback. The gain of 1e11 V/A leaves under 1 pA of unbalance, 1e-6 of the branch current.
Bab ab 0 V = 0.6 - 1e11 * (i(vna) - i(vnb))
Vna ab na 0
Vnb ab nb 0

* the string top carries the branch current, as M3 copies M1 in the reference
Fforce 0 top vna 1

* trim switches at the middle code
Xcore na nb top t050 vss sw_on sw_on sw_on sw_on sw_on sw_on vss gruref_core
Vss vss 0 0
Von sw_on 0 {vdd}

* the tap for range 0, the top for range 1
Bpick pick 0 V = {range} * v(top) + (1 - {range}) * v(t050)

* one DC sweep of temperature, each point solved from the one before. The servo also balances
* near 0 V, where both branches carry a few nA of leakage, and the first solve from ab alone
* landed there at -12 mV (run core1); seeding na, nb and the Q2 array's node as well holds it on
* the working branch.
.nodeset v(ab)=0.7 v(na)=0.7 v(nb)=0.7 v(xcore.nq2)=0.64
.control
set num_threads=1
option reltol=1e-6
save v(pick) v(ab) i(vna) i(vnb)
dc temp -20 85 5
let branch = i(vna)
let unbalance = abs(i(vna) - i(vnb)) / branch
let branch_min = vecmin(branch)
let branch_max = vecmax(branch)
let unbalance_max = vecmax(unbalance)
let branch_min_ua = 1e6 * branch_min
echo "branch_min_ua = $&branch_min_ua"
echo "unbalance_max = $&unbalance_max"
if branch_min < 0.2e-6 or branch_max > 5e-6 or unbalance_max > 1e-5
  echo "core: no equal-current point at every temperature"
  quit 1
end
shell rm -f core.dat
set wr_singlescale
wrdata core.dat v(pick)
.endc
.end
