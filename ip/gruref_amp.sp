* gruref_amp: two-stage Miller error amplifier with the cascode bias
.subckt gruref_amp vdd vss inp inn g vcas nbias pd

* bias branch
XMb nbias g vdd vdd sg13_lv_pmos w=3u l=12u ng=2 $ two M1 fingers, one eighth of the branch current
XMnb nbias nbias vfoot vss sg13_lv_nmos w=2u l=8u ng=1 $ unit of the NMOS bias mirror

* vcas stack
* Rcas times the bias current is a bandgap-like drop, so VSD of M1 to M3 holds over corners
XRcas1 vdd rc1 vss rhigh w=0.5u l=87u $ three of these, 0.77 M, for 0.25 V across M1 to M3
XRcas2 rc1 rc2 vss rhigh w=0.5u l=87u
XRcas3 rc2 rcs vss rhigh w=0.5u l=87u
XMxc vcas vcas rcs vdd sg13_lv_pmos w=2u l=1u ng=1 $ one cascode finger at a similar density, so vcas tracks its VSG
XMncas vcas nbias vfoot vss sg13_lv_nmos w=2u l=8u ng=1 $ one bias unit
XCcas vdd vcas cap_cmim w=36.5u l=36.5u $ 2 pF, so vcas follows a fast supply step as its RC stack does slowly

* input pair
XMin1 o1a inn tail vss sg13_lv_nmos w=20u l=8u ng=4 $ 160 um2 for 0.3 mV sigma
XMin2 o1 inp tail vss sg13_lv_nmos w=20u l=8u ng=4 $ as XMin1
XMtail tail nbias vfoot vss sg13_lv_nmos w=12u l=8u ng=6 $ six bias units, a third of the pair and load thermal noise of two units, with Cc scaled to match

* first-stage load
XMl1 o1a o1a vdd vdd sg13_lv_pmos w=60u l=2u ng=12 $ 120 um2 against flicker, at the finger density of Mp2 for zero systematic offset
XMl2 o1 o1a vdd vdd sg13_lv_pmos w=60u l=2u ng=12 $ as XMl1

* second stage
XMp2 g o1 vdd vdd sg13_lv_pmos w=200u l=2u ng=40 $ weak inversion for the highest gm2, 40 fingers at the load's density for ten units
XMn2 g nbias vfoot vss sg13_lv_nmos w=20u l=8u ng=10 $ ten bias units, so the pole at g stays above the crossover with the larger mirror gates

* Miller capacitor and nulling resistor
XCc cz g cap_cmim w=109.5u l=109.5u $ 18 pF, three times the first cut's for three times its gm1, so the crossover stays near 0.3 MHz at tt
XRz1 o1 rz1 vss rhigh w=1u l=3.5u $ 6 units (32 k), which balance fast_hot against ff_wcs_cold
XRz2 rz1 rz2 vss rhigh w=1u l=3.5u
XRz3 rz2 rz3 vss rhigh w=1u l=3.5u
XRz4 rz3 rz4 vss rhigh w=1u l=3.5u
XRz5 rz4 rz5 vss rhigh w=1u l=3.5u
XRz6 rz5 cz vss rhigh w=1u l=3.5u

* power-down
XMpdp pdb pd vdd vdd sg13_hv_pmos w=0.5u l=0.5u $ thick oxide, so no gate current with PD high
XMpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ as XMpdp
XMgup g pdb vdd vdd sg13_lv_pmos w=1u l=0.5u $ pulls G to VDD well within 1 us, then carries the leakage of XMn2
XMboff nbias pd vss vss sg13_hv_nmos w=0.3u l=0.45u $ thick oxide, so it leaks pA off the bias in operation
XMfoot vfoot pdb vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ footer of the NMOS bias mirror, whose long devices leak tens of nA at ff MOS and 85 C

* wire loads
Cw_pdb pdb vss 5f
Cw_o1 o1 vss 20f
Cw_tail tail vss 10f
Cw_nbias nbias vss 15f
Cw_vcas vcas vss 30f
.ends gruref_amp
