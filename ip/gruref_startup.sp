* gruref_startup: injects current into na until the core current passes its release threshold
.subckt gruref_startup vdd vss g na

* sense copy, one eighth of the core branch into Rs, 0.83 V at the working point
XMs vs g vdd vdd sg13_lv_pmos w=2u l=8u ng=2
XRs1 vs rs1 vss rhigh w=0.5u l=162u
XRs2 rs1 rs2 vss rhigh w=0.5u l=162u
XRs3 rs2 rs3 vss rhigh w=0.5u l=162u
XRs4 rs3 rs4 vss rhigh w=0.5u l=162u
XRs5 rs4 rs5 vss rhigh w=0.5u l=162u
XRs6 rs5 rs6 vss rhigh w=0.5u l=162u
XRs7 rs6 rs7 vss rhigh w=0.5u l=162u
XRs8 rs7 vss vss rhigh w=0.5u l=162u

* reference diode on its own copy of the current
* vs falls with the current and VBE only by VT ln, so they cross at 63 to 84 % of the working current
XMq qs g vdd vdd sg13_lv_pmos w=2u l=8u ng=2
XQs1 qs qs vss vss npn13G2 Nx=1 selft=0
XQs2 qs qs vss vss npn13G2 Nx=1 selft=0

* always-on weak bias, tens of nA
XMw nw vss vdd vdd sg13_lv_pmos w=0.15u l=50u
XMwd nw nw vss vss sg13_lv_nmos w=1u l=4u ng=1

* comparator, vs against the reference diode
XMc1 cd vs ct vss sg13_lv_nmos w=2u l=4u
XMc2 y qs ct vss sg13_lv_nmos w=2u l=4u
XMct ct nw vss vss sg13_lv_nmos w=5u l=4u ng=5
XMcl1 cd cd vdd vdd sg13_lv_pmos w=1u l=4u
XMcl2 y cd vdd vdd sg13_lv_pmos w=1u l=4u

* y rests low while nothing flows, so the injection is on from the zero state
XMyl y nw vss vss sg13_lv_nmos w=1u l=4u ng=1

* injection into na, switched by y
* y sits near the comparator tail while the current is low, so a PMOS switch is hard on there
XMinj inj vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XMsw na y inj vdd sg13_lv_pmos w=1u l=0.5u

* wire loads
Cw_vs vs vss 20f
Cw_qs qs vss 10f
Cw_y y vss 5f
Cw_inj inj vss 5f
.ends gruref_startup
