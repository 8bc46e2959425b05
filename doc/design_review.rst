Design review
=============

The plan was broken by working concrete cases through it at the worst corner, and the table keeps what came out, with the fix and the run that covers it. R1 to R5 came from the review of the plan before any design work. B1 to B6 were found while building the first cut, and C1 came from a second reading of the plan. Figures name their run: S1 is the ``signoff run signoff/gruref.toml`` of commit 04bd713 recorded in the README. M1 (the ``make review`` benches at the three corners) and X1 (``signoff sim ... --samples 0`` at the supply crossings, slow_cold at 1.32 V and fast_hot at 1.14 V) were made with the circuits of commit 5bfa329 and the benches of commit 6754aa9. The circuits of 04bd713 differ from 5bfa329 only in comments.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - M3 sat at a lower VSD than M1 and M2, so at slow_cold its share of current moved by 0.1 to 0.3 % over the supply step (35 to 41 dB) and drifted about 60 ppm/C with temperature.
     - serious
     - M1, M2 and M3 each have a cascode on one vcas, and vcas is VDD less a bandgap-like drop (bias current times Rcas) less one cascode VSG, so all three drains sit at one voltage.
     - psrr at every corner in both ranges, with the I(M3)/I(M1) change printed beside psrr_db. S1: 57.5 to 62.3 dB at tt and slow_cold, 50.5 dB at fast_hot. The change is 0.006 % at slow_cold, 0.010 to 0.012 % at tt and 0.042 to 0.046 % at fast_hot, above the 0.01 % design target at tt and fast_hot but inside the row. tc at every corner.
   * - R2
     - A 34 k unit could not give both the 1 % centring and the 60 ppm/C slope.
     - serious
     - One rhigh unit of w = 1 um, l = 3.5 um (5.33 k at tt). ip/pick_units.py chooses n0 = 16, n1 = 123, n_out = 96 and n_t050 = 60 from the typical sweep (5.8 ppm/C with an ideal loop, both ranges within 0.32 %), and its table is committed in ip/units.txt.
     - dc (vref_typ) and tc (tc, tc_typ) at tt in both ranges. S1: -0.235 and -0.271 %, 2.6 and 4.1 ppm/C.
   * - R3
     - A release threshold that follows VDD falls onto the offset saddle at slow_cold, where VREF rests near 0.44 V and still settles to itself.
     - serious
     - The release threshold compares a copy of the loop current in a resistor with the VBE of a diode fed by another copy, so it follows the bandgap current and not VDD. The startup bench reports the whole run length when the final VREF is more than 3 % from nominal or the injection still conducts.
     - startup at every corner in both ranges. The planted fault startup_open leaves VREF near 0.03 V and fails the startup row (S1, faults 2 of 2). M1: release at 76.2 % (tt), 84.8 % (slow_cold) and 65.2 % (fast_hot) of the working current. X1: 85.1 % at slow_cold and 1.32 V, 64.4 % at fast_hot and 1.14 V, so the threshold moves by less than one point with the supply. The run with 2 mV of adverse offset at slow_cold is part of every startup run (C1), 25.2 us (0.50 V) and 32.5 us (0.80 V) with 2.4 mV either way in S1.
   * - R4
     - The offset gain was taken as 4.0 and 6.4, which left out the effect of the R1 currents on VBE1.
     - minor
     - Budgets restated with 5.0 and 7.9.
     - M1, 1 mV in series with the na input (as a threshold shift of that input device): VREF moves by 4.75 mV (0.50 V) and 7.60 mV (0.80 V) at tt, within 5 % of 5.0 and 7.9. The 30-sample mismatch row gives 1.41 % (S1).
   * - R5
     - On the falling RANGE edge the 5 pF holding 0.80 V lands on the 0.50 V tap, M3 leaves saturation for a few microseconds, and the start-up could fire.
     - minor
     - The release threshold has no memory, and the start-up only fires below its release threshold (65 to 85 % of the working current), which a RANGE edge does not reach.
     - toggle at every corner, with the G excursion and the injection switch VSG printed. S1: G moves by 0.68 to 1.17 mV and the switch VSG stays below 0.034 V (it conducts above about 0.2 V).
   * - B1
     - A start-up that compared its current copy with na released at 14 % (fast_hot) to 50 % (tt) of the working current, because below the working point R1a takes the current and VA falls with it.
     - serious
     - The start-up has its own reference diode on a current copy, so its threshold depends on VBE and VT ln only.
     - release bench in ``make review`` (M1 figures above).
   * - B2
     - The comparator output rests on the tail node while the current is low, about 0.15 V, so an NMOS driven from it turned on early and released the start-up at 50 % at tt.
     - serious
     - The comparator output drives a PMOS switch, which is hard on at that level.
     - release bench in ``make review``.
   * - B3
     - Pulling G low made a relaxation oscillation at slow_cold. The kick overshot to 2.4 times the working current, the loop swung back to near zero current, where the self-biased amplifier has no bias, and the big input-pair capacitance held na and nb apart. A weak pull could not move G at all against the Miller capacitance.
     - serious
     - The start-up injects about 0.6 uA into na, so the amplifier itself turns the loop on, and the amplifier has a floor bias of about 50 nA from an always-on PMOS so it works from the zero state.
     - startup at every corner, with the skewed ramps of C1.
   * - B4
     - At -20 C the DC operating point either did not converge or converged to a wrong state with KCL visibly broken (VREF 0.18 to 0.46 V), so DC benches gave 400 to 6800 ppm/C.
     - serious
     - Operating points come from a 100 us power-up transient (``optran``), with ``rshunt`` of 1 Tohm. The tc bench checks the supply current at each temperature.
     - tc, psrr, loop and noise at every corner (S1).
   * - B5
     - With the mirror at W/L = 1, psrr at fast_hot was 42.9 dB. M3c has only 0.11 V at 1.14 V there, and the mirror devices near their saturation edge turned a 2 mV VSD difference into 0.135 % of current.
     - serious
     - Mirror devices at W/L = 2 (16/8 um, same current mismatch), which sit deeper in saturation at the same VSD.
     - psrr at fast_hot, 50.5 dB (S1).
   * - B6
     - The larger mirror gates cut the phase margin to 38.6 deg at fast_hot.
     - serious
     - Cc of 6 pF and a nulling resistor of 14 units (75 k).
     - loop at every corner, 60.6 to 75.8 deg (S1).
   * - C1
     - No row tested start-up with an amplifier offset in the cold, where the saddle is highest. A start-up released at 45 % at slow_cold would pass a bench with nominal devices.
     - serious
     - The startup bench repeats the ramp with the input device on na shifted by 0, +2.4 and -2.4 mV (4 sigma of the input offset) and reports the slowest, keeping the check of the final VREF.
     - startup at every corner in both ranges (S1). The M1 release thresholds lie above the saddle at every corner.

Not run yet
-----------

The supply crossings were run as X1 for dc, startup, loop, toggle and release, and every row held there: VREF within 0.28 %, supply current at most 12.0 uA, start-up at most 30.2 us, phase margin at least 53.2 deg (slow_cold at 1.32 V, the lowest seen) and RANGE settling at most 15.0 us. The crossings of passives against transistors (ss MOS with bcs passives, ff MOS with wcs passives) have not been run. The fault that must move a model figure and the layout fault come with the model and the drawn core.
