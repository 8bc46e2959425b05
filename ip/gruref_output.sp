* gruref_output: cascoded PMOS mirror and RANGE switch
.subckt gruref_output vdd vss g vcas na nb top t050 range vref

* mirror, 128 um2 each for 0.27 % current sigma, W/L of 2 for a low VDSsat
XM1 s1 g vdd vdd sg13_lv_pmos w=16u l=8u ng=16
XM2 s2 g vdd vdd sg13_lv_pmos w=16u l=8u ng=16
XM3 s3 g vdd vdd sg13_lv_pmos w=16u l=8u ng=16

* cascodes in weak inversion, so M3c needs only 0.1 V
XM1c na vcas s1 vdd sg13_lv_pmos w=16u l=1u ng=8
XM2c nb vcas s2 vdd sg13_lv_pmos w=16u l=1u ng=8
XM3c top vcas s3 vdd sg13_lv_pmos w=16u l=1u ng=8

* RANGE inverter
XMip rangeb range vdd vdd sg13_lv_pmos w=1u l=0.5u
XMin rangeb range vss vss sg13_lv_nmos w=0.5u l=0.5u

* transmission gates, long channel for the lowest threshold
XT8n top range vref vss sg13_lv_nmos w=4u l=1u
XT8p top rangeb vref vdd sg13_lv_pmos w=4u l=1u
XT5n t050 rangeb vref vss sg13_lv_nmos w=4u l=1u
XT5p t050 range vref vdd sg13_lv_pmos w=4u l=1u

* wire loads
Cw_g g vss 80f
Cw_s1 s1 vss 10f
Cw_s2 s2 vss 10f
Cw_s3 s3 vss 10f
Cw_rangeb rangeb vss 10f
Cw_vref vref vss 40f
.ends gruref_output
