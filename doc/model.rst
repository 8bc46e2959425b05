Behavioural model
=================

``model/gruref.va`` (module ``gruref_model``) is a Verilog-A model of the whole reference for system simulation and for the trim register's bench. It computes the core current from the same equations as the circuit, and VREF as that current in the string below the selected tap. ``make model`` compiles it with OpenVAF into ``build/model/gruref.osdi``, and ``.model gm gruref_model`` with no parameters gives the typical part (tt, 1.2 V).

In ngspice it is loaded with ``pre_osdi build/model/gruref.osdi`` and placed as ``N1 vdd vss range vref code050_6 ... code050_0 code080_6 ... code080_0 pd gm``. Set ``reltol`` to 1e-6 or below, because the default leaves VREF up to a millivolt off.

Ports
-----

The ports are those of the top level, in this order.

========================= ========= ==========================================================
Port                      Direction Use
========================= ========= ==========================================================
vdd                       supply    0 to 1.32 V; the model draws the supply current from it
vss                       ground    reference of every other port
range                     input     low selects 0.50 V, high selects 0.80 V
vref                      output    driven through the string resistance below the tap
code050_6 to code050_0    input     trim code of the 0.50 V range, bit 6 first
code080_6 to code080_0    input     trim code of the 0.80 V range, bit 6 first
pd                        input     high powers the reference down
========================= ========= ==========================================================

Inputs draw no current. A bit reads as 1 above V(vdd, vss)/2 through a tanh of 20 mV width, so an input between the rails gives a fraction of a section.

Operation
---------

VBE1 follows its value and slope at 27 C with the usual curvature term,

   VBE1(T) = vbe0 + vbe_slope (T - T0) + vbe_curv (k/q) (T - T0 - T ln(T/T0)),

and the branch current is

   I = (VBE1 / n1 + (VT ln_ratio + g_os vos) / n0) / r(T),

with r(T) the rhigh unit, quadratic in temperature. ``vos`` is the amplifier's offset V(nb) - V(na) and ``g_os`` is the gain with which it enters the PTAT term (1.26, a little above 1 because the offset also moves the Q1 current). M3 copies I with the ratio ``mirror`` into the string. VREF is that current times the resistance from VSS to the tap, in units, plus the closed trim switches (``r_sw`` each for b0 to b5, ``r_sw6`` for the narrower b6, with their own temperature coefficient). The units are ``n_top`` or ``n_t050`` plus the sections whose bits are set, b0 to b6 weighing ``weight_b0`` to ``weight_b6`` (1/8 to 8 units). At the middle code 64 only b6 is in, which gives 96 units for the 0.80 V range and 60 for the 0.50 V range. For example, code 65 adds 1/8 unit and opens the b0 switch, so one wide switch fewer is in series.

The output is a voltage behind the tap resistance (about 512 k for 0.80 V at tt), since the current source at the top of the string is ideal. With the 5 pF load this gives the output pole of about 2.6 us.

Below the working supply VREF is scaled by a soft minimum of ``1 + psr (VDD - vdd0)`` and ``1 + k_head (VDD - v_head)``, fitted to a slow supply ramp. A start-up state, two first-order stages of time constant ``tau_start``, follows a tanh step at ``v_release``. VREF and the working supply current are gated by it, and before release the model draws only a small current that grows exponentially with VDD. Both go to zero at VDD = 0.

PD high resets both start-up stages at once, pulls VREF to VSS through ``r_off`` and leaves the supply current ``idd_off``. The circuit restarts faster after PD than after a supply ramp, because its nodes start from the power-down state and not from 0 V, so the two stages then rise with their own time constant ``tau_wake``. A third state remembers a power-down for about ``tau_memory`` (1 ms) and switches between the two time constants. PD counts only above the release supply, so a supply ramp from zero is never taken for a restart after PD.

The model does not cover noise, mismatch, the loop's own dynamics or any leakage into the core from the start-up, and it gives one start-up delay whatever the ramp.

Parameters
----------

The tt values are the model's defaults. Those of the core, the string, the supply shape and the start-up come from an earlier model bench at tt on the schematic (``--schematic``), before the amplifier, the mirror and the output filter were changed for the noise and supply margins, and that fit agreed with the transistors within 0.10 mV. The power-down defaults (``tau_wake``, ``idd_off``) are round starting values. The model bench refits every parameter at its corner in each run, so the defaults serve only the logic bench and system simulation, and refitting them from the present circuit is open (signoff/pending).

======================= ============ =========================================================
Parameter               tt value     Meaning
======================= ============ =========================================================
vbe0, vbe_slope         0.5987 V,    VBE1 at 27 C and its slope there
                        -1.487 mV/K
vbe_curv                1.504        curvature coefficient (eta - XTI)
ln_ratio, ln_tc         2.128,       effective ln of the Q2/Q1 density ratio and its slope
                        1.7e-4 /K
vos, vos_tc, g_os       67 uV,       amplifier offset, its slope and its gain into the PTAT term
                        0.32 uV/K,
                        1.265
n0, n1, n_top, n_t050   16, 123,     R0, R1 and the string above the trim sections, in units
                        88, 52
weight_b0 to weight_b6  0.125 to 8   trim sections b0 to b6, in units
r_unit, r_tc1, r_tc2    5334 ohm,    rhigh unit at 27 C and its coefficients
                        -2.30e-3,
                        2.1e-6
r_sw, r_sw6, sw_tc1     4.1 ohm,     closed trim switches (b0 to b5, b6) and their coefficient
                        49.5 ohm,
                        3.13e-3
mirror, mirror_tc       0.99988      M3/M1 current ratio and its slope
vdd0, psr               1.2 V,       supply of the fit and the relative VREF slope above it
                        1.8e-3 /V
v_head, k_head, w_head  0.945 V,     low-supply limit of VREF and its corner width
                        0.866 /V,
                        0.031
v_release, tau_start    0.753 V,     start-up release supply and time constant
                        2.05 us
idd_gain, idd_fixed,    4.25,        supply current: share of I, fixed part and supply slope
idd_slope               1.71 uA,
                        3.33 uA/V
idd_pre, v_pre          0.50 uA,     supply current just below release and its voltage scale
                        0.129 V
tau_wake, tau_memory    6 us, 1 ms   start-up time constant after PD, and how long a power-down
                                     is remembered
idd_off, r_off          10 nA, 20 k  supply current with PD high, and the VREF pull-down
======================= ============ =========================================================

The fit
-------

The model bench (``signoff sim signoff/gruref.toml model --corner C``, command ``python3 -m gruref.model_bench``) fits every parameter at its corner and writes them to ``model_fit.json`` in its run folder. It simulates the blocks through the sign-off netlist, with the extracted core:

- The core alone at eight temperatures from -20 to 85 C, with na and nb held equal by one source and swept until their currents are equal. This gives VBE1 and I. The same sweep with nb 1 mV above na gives ``g_os``, and the string forced at codes 127, 63, 64 and 0 gives the unit and both switch resistances.
- The amplifier and the output mirror with the core replaced by sources at its balance. Gate G is swept until M1 carries I, which gives the M3/M1 ratio, and then the amplifier's input difference is swept until its output current is zero, which gives ``vos``.
- One 500 us supply ramp of the whole circuit to 1.35 V in the 0.80 V range, a little past the top of the supply range because VDD sits behind the harness resistance. It gives the release supply (VREF at half its working value), the shape below the working supply, and the supply current.
- The start-up time constant is set so that the model settles to 1 % after a 1 us supply step as fast as the whole circuit does at the corner's temperature.
- One power-down cycle of the whole circuit in the 0.80 V range: a 1 us supply step, PD high from 60 to 80 us, and 180 us after it. The current into the block's own supply pin over the last 10 us of PD gives ``idd_off``, and ``tau_wake`` is set so that the model's wake to 1 % takes as long as the circuit's. ``r_off`` and ``tau_memory`` are not fitted. The first only sets how fast the model's VREF falls in power-down, and the second only has to outlast a wake.

The comparison is against the whole transistor circuit in the harness of the other benches, settled 100 us after a 1 us supply step at -20, -5, 10, 27, 40, 55, 70 and 85 C in both ranges. ``err_mv`` is the largest difference in VREF, and the row ``model_agreement`` holds it to 2 mV at every corner. The bench also prints the settling time of the model and of the transistors after the 10 us ramp of the startup bench (``ramp_settle_diff_us``) and the wake of both after the power-down cycle (``wake_diff_us``), which no row judges.

``make sweeps`` runs the fitted model at 1 C steps over -20 to 85 C for codes 0, 32, 64, 96 and 127 in both ranges, and on supply ramps of 1 us, 10 us, 100 us and 1 ms, at each corner. It writes ``doc/sweeps/model_tc.csv``, ``doc/sweeps/ramps.csv`` and ``doc/sweeps.rst``.
