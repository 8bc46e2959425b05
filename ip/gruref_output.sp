* gruref_output: cascoded PMOS mirror and RANGE switch
.subckt gruref_output vdd vss g vcas na nb top t050 range vref pd

* mirror
XM1 s1 g vdd vdd sg13_lv_pmos w=24u l=12u ng=16 $ W/L 2 for a low VDSsat, 288 um2 for half the flicker of 128 um2, as large as the phase margin allows
XM2 s2 g vdd vdd sg13_lv_pmos w=24u l=12u ng=16 $ as M1
XM3 s3 g vdd vdd sg13_lv_pmos w=24u l=12u ng=16 $ as M1

* cascodes on vcas
XM1c na vcas s1 vdd sg13_lv_pmos w=16u l=1u ng=8 $ weak inversion, about 4 VT is enough
XM2c nb vcas s2 vdd sg13_lv_pmos w=16u l=1u ng=8 $ as M1c
XM3c top vcas s3 vdd sg13_lv_pmos w=20u l=1u ng=10 $ two fingers more than M1c, offsets its extra VSG at 0.1 V VDS so s3 holds s1 over VDD

* RANGE inverter
XMip rangeb range vri vdd sg13_lv_pmos w=1u l=0.5u $ drives only four gates
XMin rangeb range vss vss sg13_lv_nmos w=0.5u l=0.5u $ drives only four gates

XMrh vri pd vdd vdd sg13_hv_pmos w=1u l=0.45u $ header, off in power-down, so rangeb falls and no gate current flows from VDD into the gates

* transmission gates
XT8n top range vref vss sg13_lv_nmos w=4u l=1u $ long channel for the lowest threshold, a few k on
XT8p top rangeb vref vdd sg13_lv_pmos w=4u l=1u $ as XT8n
XT5n t050 rangeb vref vss sg13_lv_nmos w=0.5u l=1u $ small gate, whose current into t050 follows VDD (0.9 nA more at 1.32 V, fast_hot, at 4 um2)
XT5p t050 range vref vdd sg13_lv_pmos w=4u l=1u $ as XT8n

* output filter
* The string's source resistance and these put a pole near 40 kHz on both taps, below most of the
* mirror's channel noise, which larger devices do not lower.
XCtop top vss cap_cmim w=44.7u l=44.7u $ 3 pF
XCt050 t050 vss cap_cmim w=44.7u l=44.7u $ 3 pF

* wire loads
Cw_g g vss 80f
Cw_s1 s1 vss 10f
Cw_s2 s2 vss 10f
Cw_s3 s3 vss 10f
Cw_rangeb rangeb vss 10f
Cw_vref vref vss 40f

* VREF pull-down in power-down
* A thin-oxide device leaks 0.1 to 0.4 nA here at 85 C, 0.2 mV through the 0.80 V tap's 555 k.
XMvoff vref pd vss vss sg13_hv_nmos w=1u l=1u $ thick oxide, a few pA at ff MOS and 85 C
.ends gruref_output
