* gruref bench harness: supply impedance, RANGE drivers, VREF load
.subckt harness vsrc rin vdd range vref hi lo

* supply through package and LDO impedance
Rsup vsrc vl 10
Lsup vl vdd 1n

* RANGE through two kit inverters on VDD
Xinv1 rinb rin vdd 0 sg13g2_inv_1
Xinv2 range rinb vdd 0 sg13g2_inv_1

* middle trim code from kit tie cells
Xtiehi hi vdd 0 sg13g2_tiehi
Xtielo lo vdd 0 sg13g2_tielo

* 5 pF and one LDO input gate
Xcload vref 0 cap_cmim w=57.7u l=57.7u
Xgate 0 vref 0 0 sg13_lv_nmos w=10u l=1u
.ends harness
