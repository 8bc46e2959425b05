* gruref with the amplifier output brought out apart from g, and ammeters in the M1 and M3 drains
* Bench use only: a copy of the top level, so it must follow ip/gruref.sp.
* Lquiet and Cquiet can be altered to 1 GH and 1 F to hold the mirror's vcas quiet for AC, with DC unchanged.
.subckt gruref_open vdd vss range vref code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0 pd gamp g
Xcore na nb top t050 sw6 sw5 sw4 sw3 sw2 sw1 sw0 vss gruref_core
Xamp vdd vss nb na gamp vcas_amp nbias pd gruref_amp
Xout vdd vss g vcas na_m1 nb top_m3 t050 range vref pd gruref_output
Xstart vdd vss g na nbias pd gruref_startup
Xtrim vdd vss range code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0 sw6 sw5 sw4 sw3 sw2 sw1 sw0 pd gruref_trim
Vm1 na_m1 na 0
Vm3 top_m3 top 0
Lquiet vcas_amp vcas 1n
Cquiet vcas vss 1e-18

Cw_na na vss 30f
Cw_nb nb vss 30f
Cw_g g vss 60f
Cw_vcas vcas vss 40f
Cw_sw6 sw6 vss 20f
Cw_sw5 sw5 vss 20f
Cw_sw4 sw4 vss 20f
Cw_sw3 sw3 vss 20f
Cw_sw2 sw2 vss 20f
Cw_sw1 sw1 vss 20f
Cw_sw0 sw0 vss 20f
.ends gruref_open
