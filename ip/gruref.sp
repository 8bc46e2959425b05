* gruref: current-mode bandgap reference, top level
.subckt gruref vdd vss range vref code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0 pd
Xcore na nb top t050 sw6 sw5 sw4 sw3 sw2 sw1 sw0 vss gruref_core
Xamp vdd vss nb na g vcas nbias pd gruref_amp
Xout vdd vss g vcas na nb top t050 range vref pd gruref_output
Xstart vdd vss g na nbias pd gruref_startup
Xtrim vdd vss range code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0 sw6 sw5 sw4 sw3 sw2 sw1 sw0 pd gruref_trim

* top-level wire loads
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
.ends gruref
