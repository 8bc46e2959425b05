* gruref_startup: injects current into na until the core current passes its release threshold
.subckt gruref_startup vdd vss g na nbias pd

* sense copy
XMs vs g vdd vdd sg13_lv_pmos w=3u l=12u ng=2 $ two M1 fingers, one eighth of the branch current
XRs1 vs rs1 vss rhigh w=0.5u l=162u $ eight of these, 3.8 M, so vs is 0.83 V at the working point
XRs2 rs1 rs2 vss rhigh w=0.5u l=162u
XRs3 rs2 rs3 vss rhigh w=0.5u l=162u
XRs4 rs3 rs4 vss rhigh w=0.5u l=162u
XRs5 rs4 rs5 vss rhigh w=0.5u l=162u
XRs6 rs5 rs6 vss rhigh w=0.5u l=162u
XRs7 rs6 rs7 vss rhigh w=0.5u l=162u
XRs8 rs7 vss vss rhigh w=0.5u l=162u

* reference diode
* vs falls with the current and VBE only by VT ln, so they cross at 64 to 85 % of the working current
XMq qs g vdd vdd sg13_lv_pmos w=3u l=12u ng=2 $ as XMs
XQs1 qs qs vss vss npn13G2 Nx=1 selft=0 $ two emitters, near the density of Q1
XQs2 qs qs vss vss npn13G2 Nx=1 selft=0

* weak bias, off in power-down
XMw nw pd vdd vdd sg13_lv_pmos w=0.15u l=50u $ about 0.1 uA, it sets no threshold
XMwd nw nw vss vss sg13_lv_nmos w=1u l=4u ng=1 $ unit of the weak mirror

* comparator
XMc1 cd vs ct vss sg13_lv_nmos w=2u l=4u $ 1.4 mV sigma, 0.2 % of the threshold
XMc2 y qs ct vss sg13_lv_nmos w=2u l=4u $ as XMc1
XMct ct nw vss vss sg13_lv_nmos w=5u l=4u ng=5 $ five weak units
XMcl1 cd cd vc vdd sg13_lv_pmos w=1u l=4u $ small load, high gain
XMcl2 y cd vc vdd sg13_lv_pmos w=1u l=4u $ as XMcl1

* comparator header, off in power-down
* The long comparator NMOS leak several nA at ff MOS and 85 C even with their gates at VSS.
XMhd vc pd vdd vdd sg13_lv_pmos w=2u l=0.5u $ a few mV at the comparator current

* floor bias of the amplifier while the start-up is on, off in power-down
* Its current rises with VDD and moved the amplifier's whole bias with it, so it stops at release.
XMfl fl pd vdd vdd sg13_lv_pmos w=0.15u l=100u $ about 50 nA, so the amplifier works from the zero state
XMfs nbias y fl vdd sg13_lv_pmos w=1u l=0.5u $ as XMsw

* y rests low while nothing flows, so the injection is on from the zero state
XMyl y nw vss vss sg13_lv_nmos w=1u l=4u ng=1 $ one weak unit, a fifth of the tail

* injection into na, switched by y
* y sits near the comparator tail while the current is low, so a PMOS switch is hard on there
XMinj inj pd vdd vdd sg13_lv_pmos w=0.15u l=10u $ about 0.6 uA at tt, far above any offset current
XMsw na y inj vdd sg13_lv_pmos w=1u l=0.5u $ short, so it leaks pA into na when off

* wire loads
Cw_vs vs vss 20f
Cw_qs qs vss 10f
Cw_y y vss 5f
Cw_inj inj vss 5f
Cw_vc vc vss 5f
.ends gruref_startup
