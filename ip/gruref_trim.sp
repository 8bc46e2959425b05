* gruref_trim: range select of the trim code onto the switch gates
.subckt gruref_trim vdd vss range code050_6 code050_5 code050_4 code050_3 code050_2 code050_1 code050_0
+ code080_6 code080_5 code080_4 code080_3 code080_2 code080_1 code080_0 sw6 sw5 sw4 sw3 sw2 sw1 sw0 pd

* supply header, off in power-down
* The kit cells leak 70 to 90 nA at ff MOS and 85 C. The register keeps the codes, so the muxes
* give them back as soon as the header closes again.
XMhead vdt pd vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 $ thick oxide, pA when off, a few mV at a RANGE edge's switch-gate charge

* select edge slowed to about 50 ns
* A RANGE edge of a logic driver switched all seven muxes and the switches at once and kicked
* G by about 40 mV, and through this filter by 11 to 14 mV.
XRsel range select vss rhigh w=0.5u l=36u
XCsel select vss cap_cmim w=18u l=18u

* bit of the present range
Xmux6 bit6 code050_6 code080_6 select vdt vss sg13g2_mux2_1
Xmux5 bit5 code050_5 code080_5 select vdt vss sg13g2_mux2_1
Xmux4 bit4 code050_4 code080_4 select vdt vss sg13g2_mux2_1
Xmux3 bit3 code050_3 code080_3 select vdt vss sg13g2_mux2_1
Xmux2 bit2 code050_2 code080_2 select vdt vss sg13g2_mux2_1
Xmux1 bit1 code050_1 code080_1 select vdt vss sg13g2_mux2_1
Xmux0 bit0 code050_0 code080_0 select vdt vss sg13g2_mux2_1

* a set bit opens its switch, so its section is in
Xinv6 sw6 bit6 vdt vss sg13g2_inv_1
Xinv5 sw5 bit5 vdt vss sg13g2_inv_1
Xinv4 sw4 bit4 vdt vss sg13g2_inv_1
Xinv3 sw3 bit3 vdt vss sg13g2_inv_1
Xinv2 sw2 bit2 vdt vss sg13g2_inv_1
Xinv1 sw1 bit1 vdt vss sg13g2_inv_1
Xinv0 sw0 bit0 vdt vss sg13g2_inv_1

* local decoupling of the seven muxes and inverters
* Without it their supply current at a code change rang in the package inductance.
XCdec vdt vss cap_cmim w=57.7u l=57.7u

* wire loads
Cw_bit6 bit6 vss 5f
Cw_bit5 bit5 vss 5f
Cw_bit4 bit4 vss 5f
Cw_bit3 bit3 vss 5f
Cw_bit2 bit2 vss 5f
Cw_bit1 bit1 vss 5f
Cw_bit0 bit0 vss 5f
.ends gruref_trim
