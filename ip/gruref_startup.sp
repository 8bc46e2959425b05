* gruref_startup: pulls g low until the core current passes its release threshold
.subckt gruref_startup vdd vss g na

* sense copy, one eighth of the core branch into Rs
* vs is 0.79 V at the working point, so vs = na near 75 % of it
XMs vs g vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XRs1 vs rs1 vss rhigh w=0.5u l=155u
XRs2 rs1 rs2 vss rhigh w=0.5u l=155u
XRs3 rs2 rs3 vss rhigh w=0.5u l=155u
XRs4 rs3 rs4 vss rhigh w=0.5u l=155u
XRs5 rs4 rs5 vss rhigh w=0.5u l=155u
XRs6 rs5 rs6 vss rhigh w=0.5u l=155u
XRs7 rs6 rs7 vss rhigh w=0.5u l=155u
XRs8 rs7 vss vss rhigh w=0.5u l=155u

* always-on weak bias, tens of nA
XMw nw vss vdd vdd sg13_lv_pmos w=0.15u l=50u
XMwd nw nw vss vss sg13_lv_nmos w=1u l=4u ng=1

* comparator, vs against na
XMc1 cd vs ct vss sg13_lv_nmos w=2u l=4u
XMc2 y na ct vss sg13_lv_nmos w=2u l=4u
XMct ct nw vss vss sg13_lv_nmos w=5u l=4u ng=5
XMcl1 cd cd vdd vdd sg13_lv_pmos w=1u l=4u
XMcl2 y cd vdd vdd sg13_lv_pmos w=1u l=4u

* y rests low while nothing flows, so the pull is on from the zero state
XMyl y nw vss vss sg13_lv_nmos w=1u l=4u ng=1

* pull driver
XMup x vss vdd vdd sg13_lv_pmos w=0.15u l=50u
XMdn x y vss vss sg13_lv_nmos w=1u l=1u
XMpull g x vss vss sg13_lv_nmos w=0.5u l=2u

* wire loads
Cw_vs vs vss 20f
Cw_y y vss 5f
Cw_x x vss 5f
.ends gruref_startup
