* gruref dc: VREF and supply current after a 1 us supply step
.include ../ip/gruref.sp
.include harness.sp

Vsup vsrc 0 PWL(0 0 1u {vdd})
Erange rin 0 vsrc 0 {range}
Vnominal nominal 0 {0.5 + 0.3 * range}
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref hi lo lo lo lo lo lo hi lo lo lo lo lo lo lo gruref

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) i(vsup) v(xdut.na) v(nominal)
tran 0.2u 200u
meas tran m_vref avg v(vref) from=190u to=200u
meas tran m_idd avg i(vsup) from=190u to=200u
meas tran m_na avg v(xdut.na) from=190u to=200u
meas tran m_nominal find v(nominal) at=200u
if m_vref < 0.001 or m_vref > 2
  echo "dc: no settled VREF"
  quit 1
end
let err = 100 * (m_vref / m_nominal - 1)
let idd_ua = -m_idd * 1e6
echo "vref_v = $&m_vref"
echo "vref_err_pct = $&err"
echo "idd_ua = $&idd_ua"
echo "na_v = $&m_na"
.endc
.end
