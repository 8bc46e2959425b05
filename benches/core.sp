* gruref core: string top and tap over temperature, at the current where na and nb carry equal currents
.include ../ip/gruref_core.sp

* na and nb held at one voltage, each through its own ammeter
Vab ab 0 0.6
Vna ab na 0
Vnb ab nb 0

* the equal current, forced into the string top
Iforce 0 top 1u

* trim switches at the middle code
Xcore na nb top t050 vss sw_on sw_on sw_on sw_on sw_on sw_on vss gruref_core
Vss vss 0 0
Von sw_on 0 {vdd}

* the tap for range 0, the top for range 1
Bpick pick 0 V = {range} * v(top) + (1 - {range}) * v(t050)

.control
set num_threads=1
option reltol=1e-6
shell rm -f core.dat
foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp=$celsius

  * coarse sweep, then a fine one around the crossing
  dc vab 0.45 0.75 10m
  let unbalance = i(vna) - i(vnb)
  meas dc m_coarse find v(ab) when unbalance=0 cross=last
  let low = m_coarse - 3m
  let high = m_coarse + 3m
  set low = $&low
  set high = $&high
  destroy all
  dc vab $low $high 0.25m
  let unbalance = i(vna) - i(vnb)
  let branch = i(vna)
  meas dc m_equal find branch when unbalance=0 cross=last
  if m_equal < 0.2e-6 or m_equal > 5e-6
    echo "core: no equal-current point at $celsius C"
    quit 1
  end
  alter iforce dc = $&m_equal
  op
  let vout = v(pick)
  echo "$celsius $&vout" >> core.dat
  destroy all
end
.endc
.end
