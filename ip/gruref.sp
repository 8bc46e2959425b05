* gruref: current-mode bandgap reference, top level
.subckt gruref vdd vss range vref
* trim switches at the middle code until the trim cells exist: sw5 open, sw0 to sw4 closed
Xcore na nb top t050 vss vdd vdd vdd vdd vdd vss gruref_core
Xamp vdd vss nb na g vcas gruref_amp
Xout vdd vss g vcas na nb top t050 range vref gruref_output
Xstart vdd vss g na gruref_startup

* top-level wire loads
Cw_na na vss 30f
Cw_nb nb vss 30f
Cw_g g vss 60f
Cw_vcas vcas vss 40f
.ends gruref
