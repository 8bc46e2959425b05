Design review
=============

The plan was broken by working concrete cases through it at the worst corner, and the table keeps what came out, with the fix and the run that covers it. R1 to R5 came from the review of the plan before any design work. B1 to B6 were found while building the first cut, and C1 came from a second reading of the plan. Figures name their run: S1 is the ``signoff run signoff/gruref.toml`` of commit 04bd713, whose README recorded it. M1 (the ``make review`` benches at the three corners) and X1 (``signoff sim ... --samples 0`` at the supply crossings, slow_cold at 1.32 V and fast_hot at 1.14 V) were made with the circuits of commit 5bfa329 and the benches of commit 6754aa9. The circuits of 04bd713 differ from 5bfa329 only in comments.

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

Supply crossings of the first cut
---------------------------------

The supply crossings were run as X1 for dc, startup, loop, toggle and release on the first cut, and every row held there: VREF within 0.28 %, supply current at most 12.0 uA, start-up at most 30.2 us, phase margin at least 53.2 deg (slow_cold at 1.32 V, the lowest seen) and RANGE settling at most 15.0 us.

Second review: the first cut, the trim sections and the drawn core
-----------------------------------------------------------------

The first cut was read again as built, and the new parts (output trim, drawn core, model, register) were worked through by hand. F findings come from the built circuit and T findings from the plan for the trim and the model. L1 was found while simulating the drawn core, T6 and T7 in the runs of the trim search, L2 in run S3, L3 in comparing S3 with S5, and L4 in timing the CI runs and in Q1 and Q2. The runs named here are:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Circuits
   * - A2
     - ``signoff sim signoff/gruref.toml BENCH --corner C --samples 0`` for every bench at tt, slow_cold, fast_hot and ff_wcs_cold, and ``signoff sim signoff/gruref.toml amp_gain --corner tt``
     - commit 35b7b61, the mended amplifier with the first cut's schematic core
   * - X2
     - ``make -j7 -k crossings`` (dc, psrr, toggle, core and switches at the nine crossings of review/crossings.toml)
     - commit eabf645, extracted core with the kit's default npn13G2 self-heating
   * - X3
     - ``make -k crossings-startup crossings-loop``
     - commit 3337e64, extracted core with ``selft=0``
   * - W1
     - ``signoff sim signoff/gruref_core.toml switches --corner C`` at tt and fast_hot
     - commit 3337e64, extracted core
   * - M2
     - ``signoff sim signoff/gruref.toml psrr --corner C --samples 30 --at range=0,1`` and the same for startup, at slow_cold and fast_hot
     - commit 3337e64, extracted core
   * - S2
     - the ``signoff run`` of both configurations that ``.ci/run`` made on a clean clone (README)
     - commit 736719a, extracted core
   * - V1
     - ``signoff sim signoff/gruref.toml model --corner C`` at the four corners, and the planted fault startup_leak at fast_hot
     - commit fcca3ef, extracted core
   * - G1
     - ``signoff sim signoff/gruref.toml logic flow``
     - register, logic bench and flow of commit fcca3ef
   * - K2
     - ``signoff sim signoff/gruref.toml trim --corner tt --at range=0,1``
     - commit 3cfceff, extracted core
   * - P1 to P5
     - ``make trim-search RUN=Pn`` (30 mismatch samples at tt), one run for each state of the search deck in doc/failures.rst
     - P1 commit 5ba9725, P5 commit 3cfceff, extracted core
   * - S3
     - the ``signoff run signoff/gruref.toml`` that ``.ci/run`` made on a clean clone, stopped during its faults after the spec stage had failed on tc, psrr and loop (L2)
     - commit 3cfceff, extracted core
   * - S5
     - the ``signoff run`` of both configurations that ``.ci/run`` made on a clean clone (README)
     - commit 0011ff5, extracted core
   * - S6
     - ``.ci/run`` on a clean clone with the shared folder beside it and CI=true, to compare the tc points lost with S5
     - commit 4fb55d0, extracted core
   * - S7
     - the ``signoff run`` of both configurations that ``.ci/run`` made on a clean clone (README)
     - commit c763fd9, extracted core
   * - S8
     - ``.ci/run`` on a clean clone with the shared folder beside it and CI=true, after the documentation of S7 (README)
     - commit 9478677, extracted core
   * - D1
     - scratch copies of the noise deck at tt with power-up steps of 0.1, 0.05 and 0.02 us, printing every node and the npn13G2 small-signal parameters, without and with the nodeset copy
     - commit beaabb8, extracted core
   * - D2
     - ``signoff sim signoff/gruref.toml loop --corner C`` at the four corners and ``noise --corner tt``, each with its own ``--out``
     - the loop and noise decks of commit bad7d59 (the nodeset copy), extracted core
   * - D3
     - ``signoff sim review/crossings.toml loop --corner C --samples 0 --at range=0,1`` at the nine crossings, each with its own ``--out``
     - the loop deck of commit bad7d59, extracted core
   * - E1
     - ``signoff sim signoff/gruref.toml toggle_codes --corner tt --samples 30 --out build/signoff/t7c``
     - the toggle_codes deck of commit b2039f0, extracted core
   * - H1
     - ``signoff sim signoff/gruref.toml tc --corner C --out build/signoff/tc.C`` at tt, slow_cold, fast_hot and ff_wcs_cold
     - the tc deck of commit 011ca59 (a ramped power-up at each temperature), extracted core
   * - Q1
     - ``signoff sim signoff/gruref.toml B --corner C -j 1 --out DIR`` for tc, psrr and loop at tt, slow_cold, fast_hot and ff_wcs_cold, and for noise at tt
     - the decks of commit f781844 (a power-up for every operating point), extracted core
   * - Q1F
     - as Q1 for tc at slow_cold and fast_hot with ``--at range=0``, in a scratch copy whose deck also prints VREF with every digit
     - the tc deck of commit f781844, extracted core
   * - Q2
     - as Q1
     - the circuits of commit f781844 with the tc, psrr, loop and noise decks of this branch (one power-up, then seeded DC solves), extracted core
   * - Q3
     - ``signoff sim signoff/gruref.toml B --corner tt --schematic -j 1 --out DIR`` for tc, psrr, loop and noise
     - this branch's seven-section circuits, schematic core

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - The loop bench reads a DC loop gain of only 34 to 39 dB, which was taken for a low amplifier gain.
     - minor
     - None needed for the rows. The amplifier alone gives 74.5 dB at tt (A2, amp_gain bench). The bench breaks the loop at g only, while vcas follows the amplifier output (about 2.9 V/V) through the amplifier's bias branch and moves the VSD of M1 to M3. That second loop stays closed and sets the reading. With vcas held quiet for AC in a scratch copy the bench read 82.3 dB at tt. The loop bench is unchanged, and its figure is stated as what it is.
     - loop prints dc_gain_db at every corner (38.8 dB at tt, 39.6 dB at slow_cold, 34.1 dB at fast_hot and 43.1 dB at ff_wcs_cold in S5), ``make review`` prints amp_dc_gain_db at tt. The datasheet states both under its known limits.
   * - F2
     - The phase margin was thin (53.2 deg at slow_cold and 1.32 V) with only estimated wire loads on na and nb.
     - minor
     - After the F6 mend the margin was checked with 200 fF and 400 fF added to na, nb and g (at least 55.9 and 56.8 deg, scratch runs of A2). The extracted core gives na 88 fF and nb 13 fF of wiring.
     - loop at every corner on the extracted core (S2), and at the nine crossings (X3).
   * - F3
     - An untrimmed part can be 4 % off.
     - minor
     - The trim sections cover -13.3 to +12.9 % (0.50 V) and -8.3 to +8.0 % (0.80 V), with the trim cell, the register and a production search.
     - mismatch row (S5). The trim search over 30 samples (P5) found untrimmed errors of -2.99 to +1.59 % and -3.23 to +1.48 %, all inside the range, and trimmed 29 of 30 samples in each range to within half a step (T6 for the rest).
   * - F4
     - The npn13G2 runs below its fitted VBE range.
     - minor
     - The README and the datasheet's known limits state it, with VBE1 against temperature at the working current at each corner (tc bench, S5). VBE1 at the working point is 0.599 V at tt, 0.670 V at slow_cold and 0.513 V at fast_hot (dc bench, na_v, S5).
     - tc prints VBE1 beside VREF at every temperature (S5).
   * - F5
     - The supply current is above its plan.
     - minor
     - None needed. The amplifier now takes 2.63 uA and the whole reference 8.26 uA at tt (A2).
     - supply_current at tt (S2).
   * - F6
     - At ff MOS with wcs passives, -20 C and 1.32 V the loop had 28.4 and 29.1 deg. Rz (rhigh, 1.39 times typical there) put the left-half-plane zero near 0.3 MHz, and above it the loop gain levelled off above 0 dB.
     - serious
     - Two tail bias units instead of three (lower gm1), Rz of 13 units, and Mp2 of 12 fingers to keep the first-stage load at its density. 68.3 and 76.1 deg there (A2). The crossing is a fourth corner, ff_wcs_cold, of both configurations, so every row is judged there in CI.
     - every row at ff_wcs_cold (S2), loop at the crossings (X3).
   * - T1
     - The kit mux does not invert, so a bit of 1 would close its switch and the trim would run backwards.
     - serious
     - A kit sg13g2_inv_1 between each sg13g2_mux2_1 and its switch gate (ip/gruref_trim.sp), so a bit of 1 puts its section in.
     - trim bench at tt in both ranges (K2): VREF rises over all 64 codes in both ranges, and code 32 gives 60.006 and 96.005 units.
   * - T2
     - The register is volatile, and the codes are lost at every power-up.
     - serious
     - RESET_N sets both registers to code 32. The host holds it low until VDD is valid and then loads both codes, and the datasheet gives this power-up and load sequence.
     - the logic bench around the model (supply ramp with RESET_N low, release, middle code, loads in both ranges, power cycle and reload) and the reset test in Icarus report no failure (G1, S5). The planted fault trim_reset_zero (reset to code 0) fails the logic bench with 22 failures (S5).
   * - T3
     - Five closed switches in series add resistance that does not track rhigh, and open switches leak.
     - serious
     - Thick-oxide switches (sg13_hv_nmos, l = 0.45 um, 700 um for b0 to b4 and 100 um for b5), because thin-oxide switches leaked 1.13 mV at fast_hot and their gate current moved the string foot by 1.6 mV over the supply range (doc/failures.rst). On the extracted core the five closed switches add at most 0.0184 unit, at ss MOS with bcs passives, 85 C and 1.14 V (X2), against 0.02 allowed. Open-switch leakage moves VREF by at most 0.019 mV at code 32, 0.052 mV at code 31 and 0.029 mV at code 63 (X2, ff MOS with wcs passives at 85 C), and by 0.012, 0.032 and 0.018 mV at fast_hot (W1), against 0.1 mV allowed.
     - switches bench (``make crossings``, W1), core_tc and tc at every corner on the extracted core (S2). The trim bench (K2) gives the major carry as 0.996 steps in both ranges, and every step from 0.412 to 0.424 % (0.50 V) and 0.257 to 0.265 % (0.80 V).
   * - T4
     - The model as first planned could not carry supply ramps.
     - serious
     - VREF and the supply current are fitted against VDD from a slow supply ramp of the whole circuit, with the release supply and delay from a start-up run and the output pole into 5 pF (doc/model.rst).
     - the model bench at every corner: err_mv 0.106 (tt), 0.125 (slow_cold), 0.385 (fast_hot) and 0.622 mV (ff_wcs_cold), and its supply ramp settles 1.2 to 2.7 us before the transistors' startup run and ends within 0.16 mV of it (S5). The planted fault startup_leak moves err_mv to 5.04 mV at fast_hot (V1) and to 8.09 mV at ff_wcs_cold (S5) and fails model_agreement.
   * - T5
     - Our own LU.b check had nothing to measure, because the npn13G2 cell and rhigh have no N+ area.
     - minor
     - The switches are drawn inside the core's tie ring, and layout/rules.py fails when its N+ input is empty. On the drawn core it finds 116 N+ areas and 111 ties, worst distance 6.85 um, and a worst wide-metal space of 0.25 um against 0.22 um (M1.e).
     - tests/test_rules.py (empty input fails, a tie at 19 um passes and at 21 um fails, wide pairs at the limit and 10 nm inside) and the rule run in every ``make test``.
   * - T6
     - The half-step residual after trim (0.21 % and 0.13 %) holds for ideal parts only. The search nearly always ends beside the major carry (code 31 to 32), because the untrimmed state is code 32, and there the kit's rhigh mismatch (about 2.7 % of one 1 by 3.5 um unit) sets b5 (8 units) against b0 to b4 (7.75 units) with a spread of about 0.1 unit, 0.4 of a step in the 0.50 V range.
     - serious
     - Not mended, and no fix attempt recorded yet. The half step leaves almost no room even at typical. The steps at codes 26 to 44, where the search lands (P5), are 0.413 to 0.420 % in S7's trim bench, so their halves are 0.206 to 0.210 %. Trim sections of four units each (two in series, two in parallel) would halve the carry's spread, and b5 and b4 split into equal segments would narrow it further. The searched residual stays in signoff/pending with its best figure.
     - trim_search in CI (4 samples) and ``make trim-search`` (30 samples, P5, doc/trim_search.csv).
   * - T7
     - The toggle bench holds both codes at 32, so it never simulates a RANGE change between unequal codes, the normal case in a trimmed part. When the trim search raised RANGE with the codes apart, ngspice stalled ("timestep too small" in a Q2 device) as the harness inverter flipped, in 6 to 11 of 30 mismatch samples whatever the edge (P2 to P4, doc/failures.rst). The review bench toggle_codes (code050 at 0, code080 at 63, every section switching on both edges) stalled in 18 of 30 samples (E1), 14 of them within 50 ns of the falling RANGE edge, one at the rising edge and 3 during the supply ramp, always in the first Q2 device while every core node was still at rest.
     - serious
     - The trim search holds RANGE from power-up in each range's own transient. The 12 samples of E1 that ran through settled to 1 % in 12.55 to 12.64 us (the row is 50 us), with at most 0.041 V of VSG on the injection switch, so the circuit behaves wherever the solver gets through. A charge tolerance of 10 pC in the truncation-error control, which E1 used, let the nominal run through, and in a scratch copy of the equal-code toggle run at tt it moved the settling by 0.004 us (10.226 against 10.230 us). itl4 of 50 and 200 did not help, and the stall stays in signoff/pending.
     - toggle_codes at tt with 30 samples (E1, ``make toggle-codes``), not in CI.
   * - L1
     - The extracted core ran with the kit's default npn13G2 self-heating, because the extraction carries only nx. The 38 dummy transistors at zero power gave NaN in the thermal limiting, and the loop bench lost its second operating point in 7 of its 18 runs, at the four hot crossings (X2).
     - serious
     - ``make extracted`` sets ``selft=0`` on every extracted npn13G2 (layout/no_self_heating.py, with its tests), and both configurations simulate that netlist through their ``extracted`` key, which signoff matches against the schematic.
     - loop at the nine crossings (X3) and at every corner (S2).
   * - L2
     - With the trim cell's muxes in the top level, the power-up transient that gives the operating points of tc, psrr, loop and noise stalled at some temperatures and corners, the same ones on every run of the same deck ("timestep too small", then NaN): S3 lost points in every tc run and psrr and loop at fast_hot.
     - serious
     - A 0.02 us transient step in the benches with one or two operating points (doc/failures.rst has the cases run). tc takes no operating point now. Each of its 22 points is the settled end of a power-up transient with a 10 us supply ramp, as in the startup bench.
     - psrr, loop and noise at every corner (S5), tc at every corner (H1).
   * - L3
     - The phase margin and the noise followed the step of the power-up transient (optran) with every node voltage the same: 321.6 and 342.9 uVrms at 0.1 and 0.02 us at tt. ngspice's VBIC leaves each npn13G2 with the capacitor conductances of the last transient step in its small-signal state.
     - serious
     - The loop and noise benches take a DC solve from a copy of the deck with the transient's solution as nodesets (gruref/nodeset.py), and a check fails the run if that solve falls back on a transient.
     - noise at 307.8 uVrms for all three steps (D1), loop at every corner (D2) and at the nine crossings (D3), tests/test_dcsolve.py.
   * - L4
     - CI took 37 to 42 minutes, most of it in tc, which ran a 120 us power-up transient of the extracted core at each of 22 temperatures (940 to 1090 s a corner and range in RV1), while psrr and loop took 100 us transients at 0.02 us for their operating points. A DC solve seeded with the working state still left Newton iteration at 30 and 35 C and failed at -20 C, because VBIC starts every junction at its critical voltage and the extracted core's 38 dummy npn13G2, with all terminals on VSS, never converge from there at 25 to 35 C and 50 to 85 C. At a reltol of 1e-4 a DC sweep stopped 20 uV short of the solution at 75 C.
     - serious
     - One power-up transient a run, then DC solves in a copy of the deck seeded with its last point, every npn13G2 off for the first iterations and a reltol of 1e-6 (gruref/nodeset.py). The run fails if a solve leaves Newton iteration, if the first solve misses the transient by more than 5 uV, or if a point is not in the working state (start-up released, G at least 0.2 V below VDD, the loop current within 10 % of the point before).
     - tc, psrr, loop and noise at every corner (Q2 against Q1 and Q1F), the seven-section schematic at tt (Q3), tests/test_dcsolve.py.

Crossings and mismatch at the corners
-------------------------------------

The nine crossings of review/crossings.toml are ss MOS with bcs passives and ff MOS with wcs passives, each at both ends of the temperature range and both supply ends (ff MOS with wcs passives at -20 C and 1.32 V is the fourth corner of the configurations), and the supply crossings slow_cold at 1.32 V and fast_hot at 1.14 V. Every block works there, and no row is missed:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF error, % (0.50 / 0.80 V, X2)
     - Supply current, uA (X2)
     - psrr, dB (X2)
     - Phase margin, deg (D3)
     - Start-up, us (X3)
     - RANGE settling, us (X2)
     - core_tc, ppm/C (X2)
   * - ss_bcs_hot (ss, bcs, 85 C, 1.14 V)
     - -0.16 / -0.18
     - 11.12
     - 54.0 / 49.8
     - 63.0 / 62.6
     - 25.6 / 28.5
     - 6.2
     - 0.92 / 1.18
   * - ss_bcs_cold (ss, bcs, -20 C, 1.14 V)
     - -0.13 / -0.14
     - 9.21
     - 64.9 / 60.2
     - 67.6 / 66.8
     - 21.3 / 24.9
     - 7.9
     - 0.92 / 1.18
   * - ss_bcs_hot_high (ss, bcs, 85 C, 1.32 V)
     - -0.09 / -0.11
     - 11.61
     - 54.0 / 49.8
     - 65.2 / 64.7
     - 20.9 / 23.7
     - 6.2
     - 1.07 / 1.30
   * - ss_bcs_cold_high (ss, bcs, -20 C, 1.32 V)
     - -0.11 / -0.12
     - 9.91
     - 64.9 / 60.2
     - 71.4 / 70.5
     - 18.5 / 22.0
     - 7.8
     - 1.07 / 1.30
   * - ff_wcs_hot (ff, wcs, 85 C, 1.32 V)
     - +0.12 / -0.15
     - 8.21
     - 50.8 / 53.3
     - 75.7 / 75.1
     - 22.3 / 27.6
     - 12.0
     - 1.96 / 1.92
   * - ff_wcs_hot_low (ff, wcs, 85 C, 1.14 V)
     - +0.02 / -0.20
     - 7.67
     - 50.8 / 53.3
     - 71.3 / 70.8
     - 24.6 / 29.9
     - 12.0
     - 2.06 / 1.98
   * - ff_wcs_cold_low (ff, wcs, -20 C, 1.14 V)
     - -0.05 / -0.19
     - 6.73
     - 54.4 / 55.9
     - 69.6 / 68.4
     - 23.8 / 30.6
     - 15.3
     - 2.06 / 1.98
   * - slow_cold_high (ss, wcs, -20 C, 1.32 V)
     - -0.02 / -0.03
     - 6.79
     - 64.6 / 60.7
     - 74.1 / 72.8
     - 24.1 / 31.1
     - 15.4
     - 2.38 / 2.17
   * - fast_hot_low (ff, bcs, 85 C, 1.14 V)
     - -0.14 / -0.27
     - 11.64
     - 51.6 / 51.2
     - 62.2 / 61.8
     - 19.9 / 22.7
     - 6.2
     - 1.09 / 1.34

The phase margins come from D3, with the small-signal state of a DC solve (L3). X3 had read 63.3 to 87.2 deg with the power-up transient's conductances still in every npn13G2, and the lowest margin is now 61.8 deg (fast_hot_low, 0.80 V range).

The psrr bench steps the supply from 1.14 to 1.32 V itself, so the two supply ends of one crossing give the same figure. The lowest rejection, 49.8 dB in the 0.80 V range with ss MOS and bcs passives at 85 C, is set by the M3 to M1 ratio, which moves 0.059 % over the step. During every RANGE toggle the injection switch of the start-up saw at most 0.037 V of VSG (it conducts above about 0.2 V), so the start-up never fired. core_tc follows the switches' gate drive and not the MOS corner's temperature, because the core bench sweeps the temperature itself.

The mismatch runs M2 used 30 fixed-seed samples in both ranges. The lowest supply rejection over the samples was 55.9 dB at slow_cold and 47.9 dB at fast_hot, both in the 0.80 V range (the row is 45 dB). The M3 to M1 ratio moved by at most 0.016 % over the supply step at slow_cold and 0.077 % at fast_hot.

Every start-up sample at slow_cold started. Each of the 180 ramps (30 samples, two ranges, and the amplifier pair skewed by 0 and +-2.4 mV) ended with the injection switch off (VSG at most 0.046 V) and VREF between 0.477 and 0.522 V (0.50 V range) or 0.762 and 0.834 V (0.80 V range). Read against each ramp's own final value with gruref.settling.settling_time, the slowest settled to 1 % in 27.9 us (0.50 V) and 35.1 us (0.80 V). The startup bench itself reported its run length (200 us) for 18 and 15 samples, because it also requires the final VREF within 3 % of nominal, and a sample's own mismatch plus the bench's 2.4 mV skew (about 2.3 % of VREF) exceeds that. This is a limit of the bench's window under mismatch, not a failed start, and the row itself is judged without mismatch. At fast_hot every sample started as well. All 180 ramps ended with the injection switch off (VSG at most 0.036 V) and VREF between 0.477 and 0.523 V or 0.761 and 0.837 V, and the slowest settled to its own final value in 18.3 us (0.50 V) and 21.1 us (0.80 V). The bench's 3 % window flagged 21 samples in each range there. The fast_hot start-up run was made on commit 3bc3014, after S2, whose circuits and benches equal those of 736719a.

Third review: the seven-section trim, RANGE changes of a trimmed part and CI time
-------------------------------------------------------------------------------

The landed project was run again from a clean clone (RV1), and its trim, its RANGE change between codes and its CI time were worked through against the plan. The first trim's residual had no room (T6), a RANGE change between unequal codes had never run through at every corner (T7), and CI took up to 75 minutes on a slower machine (P1). The runs named here are:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Circuits
   * - LY1
     - ``signoff run signoff/gruref_core.toml -j 2``
     - commit c9b3a79, the core drawn with seven sections and seven switches
   * - G2
     - ``signoff sim signoff/gruref.toml logic``, the same for flow, and ``model --corner tt --schematic``
     - commit 89b9030, the 14-bit register and the 7-bit model
   * - TS1
     - ``signoff sim signoff/gruref_core.toml trim_steps --corner tt --samples 30 --out build/trim_steps`` and ``python3 -m gruref.trim_steps build/trim_steps/spec/trim_steps --run TS1 --out doc/trim_steps.csv``, the two steps of ``make trim-steps RUN=TS1``
     - commit 146325d, extracted core
   * - TR1
     - ``signoff sim signoff/gruref.toml trim_search --corner tt --samples 30 --out build/trim_search`` and ``python3 -m gruref.trim_search --collect build/trim_search/spec/trim_search --run TR1 --out doc/trim_search.csv``, the two steps of ``make trim-search RUN=TR1``
     - the circuits of commit 64de6a2 with the select capacitor of T7F, extracted core. The search holds RANGE from power-up in each range, so the select filter is static in it
   * - T7A to T7D
     - ``signoff sim signoff/gruref.toml toggle_trimmed --corner tt --schematic --samples 30``
     - the trim cell without and with each mend of doc/failures.rst, schematic core
   * - T7E
     - ``signoff sim signoff/gruref.toml toggle_trimmed --corner tt --samples 30 -j 6 --out build/toggle_trimmed``, the step of ``make toggle-trimmed``
     - the circuits of commit 64de6a2, extracted core
   * - T7F
     - as T7E
     - the select capacitor at 1 pF, extracted core
   * - X4
     - ``signoff sim signoff/gruref.toml toggle_trimmed --corner C`` at the four corners
     - commit 64de6a2, extracted core
   * - W2
     - ``signoff sim signoff/gruref_core.toml switches --corner tt,slow_cold,fast_hot,ff_wcs_cold`` and ``signoff sim review/crossings.toml switches`` at the nine crossings
     - commit 146325d, extracted core
   * - F1R
     - ``signoff sim signoff/gruref.toml loop psrr --corner tt`` with and without the quiet vcas elements of the loop bench's open copy
     - commit bd55ae4, extracted core
   * - C2
     - ``.ci/run`` on a clean clone with an empty HOME, stopped in its faults stage, with other runs sharing the machine
     - commit 62f921e, extracted core
   * - M3
     - ``signoff sim signoff/gruref.toml model --corner C`` at the four corners, the model bench on seeded DC sweeps
     - the model bench of commit 4e1e233 on the circuits of 64de6a2, extracted core
   * - K3
     - ``signoff sim signoff/gruref.toml trim --corner tt``, the trim bench on a seeded DC sweep of the code
     - the trim bench of commit 4e1e233 on the circuits of 64de6a2, extracted core
   * - R1
     - ``.ci/run`` on a clean clone with an empty HOME (README)
     - commit 4e1e233, extracted core
   * - R2
     - as R1, with both configurations run at once and 4 trim-search samples
     - commit c84ef48, extracted core
   * - LS2
     - ``signoff sim signoff/gruref.toml line_step --corner C`` at the four corners, the line-step bench's first version (edges at 60 and 90 us)
     - commit e2f7f1b, extracted core
   * - LSR, LSF, LSC
     - ``signoff sim signoff/gruref.toml line_step --corner tt`` with the trim sections reversed (run folder ls_rev_tt), then the floor bias off after release (ls_fl_tt), then 2 pF from vcas to VDD (ls_cc_tt)
     - commits 92c884f and a8e4c9b and a scratch worktree, extracted core
   * - LS9
     - ``signoff sim signoff/gruref.toml line_step --corner C`` at tt and slow_cold (m9_ls_tt, m9_ls_sc) and ff_wcs_cold (m12_ls_fwc), edges at 100 and 130 us
     - the circuits of commit b61c08b, extracted core
   * - PD5
     - ``signoff sim signoff/gruref.toml pd --corner tt,slow_cold,fast_hot,ff_wcs_cold`` on the first power-down cut (run folder pd5_all of the power-down branch)
     - commit 6362021, extracted core
   * - PDL
     - scratch copies of the dc bench at fast_hot and at the crossing ff_wcs_hot, 0.80 V range, without the VREF pull-down, with the thick-oxide one and with a minimum thin-oxide one (leak_fh, leak_ffwcsh)
     - the first power-down cut, extracted core
   * - PDH
     - ``signoff sim signoff/gruref.toml pd --corner fast_hot`` with the headers on the trim cell and the RANGE inverter (m2_pd_fh), and with the amplifier's footer as well (m6_pd_fast_hot)
     - commits 2b5b3ad and 09d2a8f, extracted core
   * - RL1
     - ``make flow`` and ``make register-leakage``: the routed register's cells summed over the kit's Liberty leakage, and over every static state of each cell in the kit's transistor netlists at the four corners
     - commit 348ffd9
   * - CR1
     - ``signoff run signoff/gruref_core.toml`` after the trim sections were reversed
     - commit 92c884f
   * - R5
     - ``.ci/run`` on a clean clone with an empty HOME, stopped in its faults stage after the spec stage had ended (signoff/pending)
     - commit 39df0bb, extracted core
   * - tcA, psA
     - ``signoff sim signoff/gruref.toml tc --corner tt`` (tcA) and ``psrr --corner fast_hot`` and ``--corner ff_wcs_cold`` (psA_fh, psA_fwc) with M3c back at 8 fingers
     - commit 78056da with that one change, extracted core
   * - pdT
     - ``signoff sim signoff/gruref.toml pd --corner slow_cold`` and ``--corner ff_wcs_cold`` with the first PD pulse at 100 us (pdT_sc, pdT_fwc)
     - commit 708c5e3's bench on the circuits of 39df0bb, extracted core
   * - M5, M6
     - ``signoff sim signoff/gruref.toml model --corner C``, M5 at the four corners on commit 5dd557d, M6 at tt and fast_hot on commit 708c5e3
     - extracted core

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T6
     - The first trim's residual (0.21 % and 0.13 %) was exactly half its step, and the search lands near the middle code, on the major carry, where b5 against b0 to b4 had a spread of 0.4 step. One sample of 30 missed in each range (0.281 % and 0.168 %, P5).
     - serious
     - Seven sections of 1/8 to 8 units, middle code 64, every section unit of four times the string unit's area (two in series by two in parallel), the sections common-centroid among themselves in the three middle rows of the core (LY1). A step may now grow to twice nominal before the residual is missed.
     - TS1: over 30 samples the carry's spread is 0.40 step (0.05 unit) and the largest step 0.434 % and 0.272 % (2.07 and 2.09 nominal steps, code 63 to 64). TR1: all 30 samples trimmed to at most 0.106 % (0.50 V, codes 53 to 81) and 0.064 % (0.80 V, codes 49 to 92). The trim search rows in CI on 8 samples (R1) and 4 (R2), at most 0.100 % and 0.063 %.
   * - T7
     - A RANGE change between unequal codes stalled ngspice in most mismatch samples (E1), so the RANGE change of a trimmed part was never shown.
     - serious
     - The stall comes with the logic-speed RANGE edge on the seven mux selects, which flipped every mux, inverter and switch at once and kicked G by about 40 mV (doc/failures.rst). The trim cell takes its select through about 100 k and 0.5 pF (about 50 ns) and has 5 pF of decoupling, which brings the kick to 11 to 14 mV. ngspice still stalls in 2 of 30 extracted samples when the muxes flip, after three recorded attempts, and the row stays in signoff/pending with its stand-in.
     - toggle_trimmed (0 against 127, 0 against 63, 64 against 63, five edges) with the row range_toggle_trimmed at every corner: 13.03 us at tt, 19.51 us at slow_cold, 7.82 us at fast_hot and 19.26 us at ff_wcs_cold (X4). Over 30 samples at tt, 28 settled in 13.28 to 13.40 us (T7E), and the other two, at a 0.02 us step, in 13.26 and 13.32 us. The injection switch saw at most 0.040 V of VSG.
   * - P1
     - CI took 37 to 42 minutes here and 75 minutes on another machine of the same kind (RV1), most of it in tc's 22 power-up transients a corner and range.
     - serious
     - One power-up transient a run, then DC solves seeded with its last point and checked for the working state (L4 above), in tc, psrr, loop and noise, and then in the model bench and the trim bench too (doc/failures.rst).
     - Q2 against Q1 and Q1F: every tc point within 0.63 uV, every box TC the same to its printed digit once the old printout's rounding is taken out, loop and noise to the last digit. M3 and K3 against C2: the model bench's figures to the digits that it printed before, the trim bench's to four digits except 0.1 % of a step where the old hold had not settled. R1 took 27 min 22 s and R2 26 min 8 s, against 20 minutes, with each stage's time in the README. The CI time stays in signoff/pending after these three attempts.
   * - D1
     - The datasheet's temperature plot put the model fitted in S3 beside the transistor points of S7, up to 1.36 mV apart.
     - minor
     - ``make plots RUN=NAME`` draws the model's line from the model bench of the same run (its model_dc files), beside that run's tc points, and no longer reads the sweeps of another run.
     - tests/test_plots.py and the plots of R1.
   * - F1
     - The loop bench's DC loop gain (34 to 43 dB) was stated as a limit of the design.
     - minor
     - The loop bench prints both readings. dc_gain_db breaks the loop at g only and leaves the path through vcas closed, which sets it. dc_gain_quiet_db holds the mirror's vcas quiet for AC through 1 GH and 1 F, which opens that path and reads the amplifier's gain times the core's factor.
     - loop at every corner (R1). At tt 38.8 and 82.0 dB, and the quiet elements move no figure of loop or psrr by a printed digit (F1R).
   * - T10
     - At 133 ohm each, six closed switches would add 0.23 unit at the middle code, and b5's narrow switch is closed there.
     - minor
     - Every switch of b0 to b5 is 1400 um wide (sg13_hv_nmos, l = 0.45 um), and the narrow 100 um switch belongs to b6, which is open at code 64.
     - switches bench (W2): the six closed switches add at most 0.0112 unit (ss MOS with bcs passives, 85 C, 1.14 V) against 0.02, and open-switch leakage moves VREF by at most 0.059 mV at fast_hot (code 63) and 0.097 mV at ff MOS with wcs passives and 85 C, against 0.1 mV.
   * - T11
     - The switches' gate drive follows VDD, so their resistance moves over the supply step.
     - minor
     - The same 1400 um switches.
     - switches bench (W2): the six closed switches change by at most 0.0038 unit from 1.14 to 1.32 V (ss MOS with bcs passives, 85 C) against 0.004. psrr at every corner (R1).
   * - T8
     - The power-down current left out the register, which stays powered to keep the codes.
     - serious
     - The pd bench measures the current into the analog block's own supply pin, trim cell included, from a transient. Long thin-oxide devices leaked 138 and 130 nA at fast_hot (PD5), so the trim cell and the RANGE inverter sit behind thick-oxide headers and the amplifier's NMOS mirror above a thick-oxide footer, all open in power-down. The datasheet's power-down table gives the register's leakage from the kit's Liberty corners and from its transistor netlists, both named.
     - pd_current at every corner in both ranges: 0.51 / 0.48 nA at tt (R5), 8.1 nA at fast_hot (PDH). Register (RL1): 40.5 nA from the fast Liberty (-40 C), 108 nA from the slow Liberty (125 C), 1176 nA from its transistors at fast_hot, so the whole IP draws about 1.2 uA in power-down there, more than the review's estimate of 0.2 uA.
   * - T9
     - A thin-oxide VREF pull-down would leak into the string tap.
     - minor
     - A thick-oxide NMOS (sg13_hv_nmos, 1 by 1 um) pulls VREF to VSS with PD high.
     - PDL, 0.80 V range: it moves VREF by 0.6 uV at fast_hot and 0.9 uV at ff MOS with wcs passives and 85 C (1.6 pA), where a minimum thin-oxide device moves it by 141 and 229 uV (0.42 nA), against 50 uV. dc at every corner in R5. The crossings were not rerun (signoff/pending).
   * - U1
     - A fast supply step (0.18 V in 100 ns) jumped VREF by 19 to 26 mV.
     - serious
     - Two paths (doc/failures.rst). The closed trim switches' gates follow VDD and their channel charge reached the string foot through b6, so the sections now run from b6 at sbot to b0 at VSS (LSR, 34.1 to 7.4 mV at tt). The floor bias moved the amplifier's bias with VDD, so it now sits in the start-up and stops at release (LSF), and vcas has 2 pF to VDD (LSC). The output filter added for noise, 3 pF on each tap, filters the rest.
     - line_step at every corner in both ranges, at most 5 mV and back within 0.1 % in 10 us: at most 3.92 mV (fast_hot) and 8.87 us (slow_cold), both in the 0.80 V range (R8). psrr_ac at every corner (pac1). Over 30 mismatch samples at fast_hot, 0.80 V range, psrr reads 53.07 to 75.87 dB, three samples under the 55 dB margin (mm_psrr_fh, `signoff sim signoff/gruref.toml psrr --corner fast_hot --samples 30 --at range=1`). The crossings and the other 30-sample runs were not run (signoff/pending).
   * - DS1
     - Datasheet named no VREF load, omitted RANGE leakage in power-down, gave no single-part TC.
     - minor
     - Datasheet and README state them.
     - tcm1 (tc, 30 samples), ld0 (tc, no gate), ld10/ld11 (tc, dc, 10/11 gates), pdr (pd, RANGE ammeter); cc56fef.

Records of issue 13: crossings, mismatch and CI time
----------------------------------------------------

What was rerun on the circuits of issue 13 after the extracted core's MOS fingers were merged (commit f7a8bb5 onwards), with its command; every figure names its run, and the runs' folders are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - mm13_psrr (commit 48f0e3e; the psrr deck is the same in 11edf50)
     - ``signoff sim signoff/gruref.toml psrr --corner slow_cold,fast_hot --samples 30 --at range=0,1 --out build/mm13_psrr``
     - fast_hot: 58.44 to 111.2 dB (0.50 V) and 54.41 to 104.3 dB (0.80 V), two samples under the 55 dB margin (54.41, 54.87 dB). slow_cold: 22 of 30 samples ran, 68.25 to 92.71 dB (0.50 V), and 26 of 30, 63.80 to 73.66 dB (0.80 V); the others stalled ("timestep too small") 5 to 7 us into the power-up ramp or fell back on gmin stepping in the seeded DC solve.
   * - psA a1, a2, a3 (attempts on the margin, doc/failures.rst)
     - ``signoff sim signoff/gruref.toml psrr --corner fast_hot --samples 30 --at range=1`` in a scratch copy with the cascode sizes changed
     - M3c at 12 fingers: 46.84 to 56.17 dB. M3c at 11: 49.88 dB at least. M1c and M2c at 10 with M3c at 12 (A3): 56.70 to 89.17 dB, every sample over 55 dB.
   * - a3c (A3 at the four corners)
     - ``signoff sim signoff/gruref.toml dc psrr loop tc noise startup line_step pd toggle --corner tt,slow_cold,fast_hot,ff_wcs_cold``
     - every row met: psrr at least 62.73 dB, phase margin at least 64.32 deg, box TC 6.11 / 4.90 ppm/C at tt. Its CI run R13 stalled toggle_trimmed at slow_cold and the 0.80 V trim sweep, and A3 was reverted (11edf50).
   * - x13 (A3 at the crossings, stopped with the revert)
     - ``signoff sim review/crossings.toml psrr loop line_step pd --corner C --samples 0 --at range=0,1``
     - ss_bcs_hot: psrr 65.87 / 62.52 dB, phase margin 63.46 / 63.34 deg; ss_bcs_cold: 81.00 / 74.32 dB, 71.69 / 71.55 deg. The other seven crossings were not run.
   * - x14 (the circuits of 11edf50 at the nine crossings)
     - ``signoff sim review/crossings.toml psrr loop --corner C --samples 0 --at range=0,1`` for each crossing C
     - psrr (0.50 / 0.80 V): ss_bcs_hot and ss_bcs_hot_high 56.07 / 52.22 dB, under the 55 dB margin in the 0.80 V range; ss_bcs_cold and ss_bcs_cold_high 73.90 / 71.27; ff_wcs_hot and ff_wcs_hot_low 66.19 / 62.79; ff_wcs_cold_low 67.57 / 63.66; slow_cold_high 72.79 / 68.04; fast_hot_low 67.51 / 63.21 dB. Phase margin: 71.52 deg or more at ss_bcs_cold and ss_bcs_cold_high, 69.27 and 67.77 at ff_wcs_hot and ff_wcs_hot_low, 78.41 at ff_wcs_cold_low, 80.95 at slow_cold_high and 62.74 at fast_hot_low; none at ss_bcs_hot and ss_bcs_hot_high, where the G-only DC loop gain reads 17.5 dB, under the bench's 20 dB floor for a valid bias point.
   * - mmA, mmA3 (power-up stalls in mismatch)
     - ``signoff sim signoff/gruref.toml psrr --corner slow_cold --samples 30 --at range=1`` with each solver setting
     - power-up stalls out of 30: 7 with KLU at pivrel 0.01, 3 at 0.5, 4 with 1 fF on every node, 4 with a 0.2 us step, none with a 0.1 us step.
   * - R10, R11, R13 to R16 (clean-clone ``.ci/run``)
     - ``d=$(mktemp -d) && cp -r ../shared $d/shared && git clone -q . $d/gruref && cd $d/gruref && env HOME=$(mktemp -d) CI=true bash .ci/run``
     - R10 18 min 10 s and R11 31 min 53 s, both failed; R13 and R14 stopped in their fault stages; R15 30 min 41 s and R16 34 min 11 s, both green.

Not run on these circuits, and open in signoff/pending (crossings_13, mismatch_13): startup, toggle, core, switches, line_step and pd at the crossings, and the 30-sample runs of startup, pd (wake) and line_step at slow_cold and fast_hot. The commands are ``make -k crossings`` and ``signoff sim signoff/gruref.toml startup pd line_step --corner slow_cold,fast_hot --samples 30 --at range=0,1``.
