* gruref with the amplifier output brought out apart from g, and ammeters in the M1 and M3 drains
* Bench use only: a copy of the top level, so it must follow ip/gruref.sp.
.subckt gruref_open vdd vss range vref gamp g
Xcore na nb top t050 vss vdd vdd vdd vdd vdd vss gruref_core
Xamp vdd vss nb na gamp vcas gruref_amp
Xout vdd vss g vcas na_m1 nb top_m3 t050 range vref gruref_output
Xstart vdd vss g na gruref_startup
Vm1 na_m1 na 0
Vm3 top_m3 top 0

Cw_na na vss 30f
Cw_nb nb vss 30f
Cw_g g vss 60f
Cw_vcas vcas vss 40f
.ends gruref_open
