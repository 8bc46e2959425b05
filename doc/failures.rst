Design failures
===============

Each failure met while building gruref, with its cause and the fix. The figures are from ``signoff sim`` runs of the schematic at the named corner.

Start-up threshold compared with na
-----------------------------------

The first start-up compared a copy of the loop current in a resistor with VA. Opened at g, it released at 50 % of the working current at tt and 14 % at fast_hot. Below the working point R1a carries most of the current and the diode current collapses, so VA falls with the current instead of staying near VBE. The start-up now has its own reference diode (two npn13G2) fed by a current copy, and releases at 65 to 85 %.

Comparator output driving an NMOS
---------------------------------

With the reference diode in place the release was still early, near 50 % at tt. While the current is low the comparator output sits on its tail node, about 0.15 V, and the NMOS it drove began to conduct there. The output now drives a PMOS switch, which is hard on at that level and off near VDD.

Relaxation oscillation at slow_cold
-----------------------------------

Pulling g low to start the loop gave a 450 kHz oscillation at slow_cold with VREF near 0.39 V. The pull overshot to 2.4 times the working current, the amplifier then drove the current to near zero, where its own bias (a copy of the loop current) vanished, and the input-pair gate capacitance on na and nb kept nb above na while they discharged. A weaker pull could not move g against the Miller capacitance. The start-up now injects current into na, so the amplifier does the work, and the amplifier has an always-on floor bias.

Operating points at -20 C
-------------------------

Newton, gmin stepping and source stepping all failed at slow_cold. ngspice's pseudo-transient fallback then returned states with VREF between 0.18 and 0.46 V in which the currents of M1 and its cascode differed by several percent. A .nodeset taken from tt fixed slow_cold but gave NaN at fast_hot. The DC benches now take the operating point from a real 100 us power-up transient (``optran``), with ``rshunt=1e12``, and the tc bench checks the supply current at every temperature. A temperature sweep with ``dc temp`` still failed at its first point, so tc runs one operating point each 5 C.

Supply rejection at fast_hot
----------------------------

psrr was 42.9 dB at fast_hot in the 0.80 V range. M3c keeps only 0.11 V at 1.14 V and 85 C, so its VSG rises and M3 sits 2 to 3 mV below M1 in VSD. The mirror devices at W/L = 1 are close to their saturation edge, and that difference moved the M3 to M1 ratio by 0.135 % over the supply step. Cutting Rcas to give M3c more room made it worse (40.6 dB), because M1 to M3 then sat even nearer their edge. Mirror devices at W/L = 2 with the same area per device gave 50.5 dB.

Phase margin after the mirror change
------------------------------------

The larger mirror gates put more capacitance on g and the phase margin fell to 38.6 deg at fast_hot. A sweep of Cc and the nulling resistor settled on 6 pF and 14 units, which gives at least 60.6 deg.

Noise above the stretch goal
----------------------------

Output noise at tt is 327 uVrms from 10 Hz to 100 kHz, against a stretch goal of 300 uVrms. It was 295 uVrms before the mirror moved to W/L = 2. The largest terms in the .noise summary are the flicker noise of M2, of the amplifier load (15/2 um) and of M3. Longer load and second-stage devices (L of 4 um) brought it to 291 uVrms but cut the phase margin to 30 deg at slow_cold, so that change was not kept. Not fixed yet.

Thin-oxide trim switches
------------------------

The first trim switches were sg13_lv_nmos at the minimum length. Sized for the closed-switch budget (five in series adding at most 0.02 unit at ss, 85 C, 1.14 V against bcs rhigh) they needed 60 to 100 um each, and two things went wrong in a run of the section stack alone with a forced string current. The open b5 switch leaked 1.13 mV off VREF at fast_hot, because the short thin-oxide device passes about 0.8 nA/um at zero gate voltage and 85 C (leakage rises with length in this kit, so a longer device was worse). The closed switches drew 6 nA of gate current at tt and 1.14 V, 16 nA at 1.32 V and 91 nA at fast_hot, and all of it flows down through b5 into VSS, which lifted the string foot by up to 2.6 mV and moved it by 1.6 mV over the supply range (41 dB on its own). The switches are now sg13_hv_nmos with l = 0.45 um, 700 um wide for b0 to b4 and 100 um for b5. Their gate current is below 1 nA at fast_hot, the five closed switches add 0.018 unit at the budget corner, and the open-switch leakage stays under 0.03 mV at codes 31, 32 and 63.
