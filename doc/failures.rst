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

Phase margin where fast MOS meets cold wcs passives
---------------------------------------------------

At ff MOS with wcs res, cap and hbt, -20 C and 1.32 V the loop had 28.4 deg (0.50 V) and 29.1 deg (0.80 V), with the crossover at 1.6 MHz against 0.55 MHz at tt. The amplifier currents hardly moved there, and gm1 rose only 16 % and the mirror's gm times Z_B - Z_A about 27 %. The nulling resistor did the damage. Rz is rhigh, 1.39 times its typical value in the cold at wcs, while fast MOS lowers 1/gm2, so Rz - 1/gm2 grew from 43 k to 76 k and the left-half-plane zero of Rz and Cc fell to about 0.3 MHz. Above that zero the loop gain levels off at about gm1 (Rz - 1/gm2) gm_M (Z_B - Z_A), which was 0.65 at tt and 1.7 there. So the gain never crossed 0 dB on the integrator slope, and the crossover slid out to the poles at g and on the core nodes near 2 MHz.

Rz alone could not mend it. With 11 units ff_wcs_cold came to 62 deg but ss MOS with bcs passives at 85 C and 1.14 V fell to 48 deg, and with 9 units the fast_hot margin fell to 46 deg. rhigh spans 0.65 to 1.39 times its typical value over the corners, and the hot bcs corners need the zero low to offset the pole at g, so no single count serves both ends. The tail now has two bias units instead of three, which lowers gm1 and with it the level above the zero, and Rz has 13 units. To hold zero systematic offset with the smaller tail, Mp2 has 12 fingers and the load keeps its 3 fingers (30 um2 each, for matching and flicker). The loop now keeps 68.3 and 76.1 deg there and at least 63.3 deg at every other corner and crossing, and at least 56.8 deg with 400 fF more on na, nb and g. A one-unit tail gave 74 deg or more everywhere but raised the noise at tt from 327 to 393 uVrms, so it was not kept.

Note that the 30-sample mismatch figure moved from 1.41 % to 1.55 % with this change, and that dropping one Rz unit alone gives the same move. Removing an instance shifts the random draws of every instance after it, and the tail change alone gives 1.41 %, so the move is sampling scatter and not the amplifier.

DC loop gain read low by the loop bench
---------------------------------------

The loop bench reads a DC loop gain of 34 to 43 dB at the corners and 24 dB with ss MOS and bcs passives at 85 C, and we took that for a low amplifier gain. The amp_gain bench, which holds the amplifier alone at the working point of g with its own bias following g, gives 74.5 dB at tt. The loss is in the bench, because the probe breaks the loop at g only. The amplifier makes vcas from its own bias branch, so vcas follows the amplifier output (about 2.9 V/V at tt) and moves the VSD of M1 to M3 through their cascodes. That path is a second negative loop of about 39 dB that the probe leaves closed, and the bench then reads about gm_M / (gds_M dvcas/dvout), whatever the amplifier gain. With the mirror's vcas held quiet for AC through 1 GH and 1 F, the same bench read 82.3 dB at tt, 76.8 dB at ff_wcs_cold and 85.1 dB at the hot ss bcs crossing. The supply rejection there (49.0 dB in the 0.80 V range) is set by the M3 to M1 ratio, which moves 0.059 % over the step, and not by the loop gain.

Drawn core
----------

These came up while drawing gruref_core with layout/gruref_core.py. DRC and LVS figures are from ``signoff run signoff/gruref_core.toml --only drc,lvs``, the net counts from ``signoff extract signoff/gruref_core.toml gruref_core``.

Script errors that passed
~~~~~~~~~~~~~~~~~~~~~~~~~

The first build printed nothing, returned 0 and wrote no GDS. ``klayout -zz -r`` swallows SystemExit and exits with status 0, so a stop raised by the script looked like a success. The script now stops through ``os._exit(1)`` after printing the reason, and ``make layout`` deletes the GDS first and fails when it is missing.

Dummies clashing on their own track
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The track check stopped the build with a clash on the vss track of the top row. The dummies at both ends of a row share that track, and the check treated the two ends as different nets. It now reports a clash only between different nets.

Centroids of the parallel trim strings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first placement gave every string of b0 and b1 its own evenly spread target. With one unit per string all targets fell on the row centre, and the four b0 units sat side by side up to 3 pitches from it. R1a and R1b were 1 pitch apart, because a tie between equal targets always put R1a first. Targets are now set per section (b0 as four units), and ties break in mirrored order on the two halves of a row. Every centroid is now within 0.2 pitch of the array centre.

Shared risers
~~~~~~~~~~~~~

The first LVS found 27 nets in the layout against 18 in the schematic and port top open. Every row-to-row link of a resistor on one side got a single riser from its lowest to its highest track, which shorted all the links of that side together. The top label was also placed 0.2 um beside the only via pad of its riser. Each link now has its own riser segment, which is disjoint from the next one of the same resistor because the rows alternate direction, and a label sits on its pad centre.

Implant gaps between rhigh units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At a unit pitch of 1.6 um DRC reported pSD.b (1150), EXTB.b (2660), EXTB.c (760) and Sal.b (380). The PCell's pSD, nSD and EXTBlock are 1.36 um wide and its SalBlock 1.4 um, so neighbours left gaps of 0.2 to 0.24 um, below the 0.31 and 0.42 um rules. The pitch is now 1.36 um, at which the implants abut and the SalBlock overlaps. Poly spacing is then 0.36 um and the heads are 0.4 um apart.

Substrate ring corners
~~~~~~~~~~~~~~~~~~~~~~

pSD.b then reported 10 errors at the ring corners and at the ends of the tie strips between the switches. The ring sides were drawn as separate tie strips, 0.5 um apart to keep their contacts clear of each other, which left 0.3 um between their pSD edges. The sides now have continuous Activ and pSD under the contact rows, and the tie strips run into the ring.

Switch bars across the resistor tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Moving the switches below the NPN array gave M2.b (2) and an LVS short of nb with tb1 to tb5 (17 nets against 18). The drain and source bars ran on Metal2 to their risers at the heights of the lower resistor rows, where the rows' Metal2 tracks also reach the left risers. The bars now climb to Metal4 at the end of each switch.

Fill density in the kit deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit deck run alone (run_drc.py, one thread) reports M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g on the core, which are the density rules of a finished chip. signoff runs them only on cells marked ``density = true``, and the deck passes with ``--no_density``. The core is not filled, because fill belongs to the chip level.

Slow operating points of the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core bench on the extracted netlist ran for more than ten minutes where the schematic took 19 s. The extraction has 407 floating metal pieces (one over each rhigh slot) tied to ground only through 1e15 ohm, and every operating point went through dynamic gmin stepping, 40 s for one op. With ``rshunt=1e12`` in the core configuration, as the whole-reference configuration already had, the same op takes 1.6 s, and the core bench sweeps in two coarser steps (10 mV, then 0.25 mV around the crossing). Note that the shunts load each string node with 1 pA per volt, which moves the string by about 30 ppm and its box TC by 0.4 ppm/C against a run without them.

Self-heating back in the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn core in every bench, the loop bench failed at the four hot crossings (7 of its 18 runs in ``make crossings``) with "Transient op failed, timestep too small" on its second operating point, and the runs printed that the thermal limiting received NaN. The extraction writes each npn13G2 with nx alone, so the kit's default ``selft=1`` came back, and the 38 dummy transistors at zero power have a thermal node with nothing to set it. ``make extracted`` now puts ``selft=0`` on every extracted npn13G2, as the schematic has, and the configurations simulate that netlist. The same crossings then gave 63.3 to 87.2 deg.

tc runs past signoff's time-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run with the extracted core stopped every tc run after 30 minutes, 13 of 22 temperatures in. Each operating point comes from its own 100 us power-up transient, and a transient of the extracted core (about 4,800 wiring capacitors) is far slower than one of the schematic. A temperature sweep (``dc temp``) starting from one such point did not help, because ngspice computes a new operating point at every temperature and failed at 20 C on a dummy npn13G2 at slow_cold. The transient is now 60 us, which is past the slowest start-up (35 us at slow_cold), and the tc bench may run for 60 minutes.

Trim register
-------------

Reset missed at power-up
~~~~~~~~~~~~~~~~~~~~~~~~

The first logic bench passed a register that never saw its reset. The d_cosim shim starts Icarus with every input at 0 and sends no event until an input changes, so RESET_N held low from time zero looked the same as no reset at all, and the outputs were already 0 before the supply ramp. The bench wrapper now models an unpowered register: its state is unknown below 0.6 V and the reset is unknown there too, so only a reset asserted while the supply is valid gives the middle code.

Unknown outputs read as unknown everywhere
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Icarus reset test first flagged an unknown output on every cycle, after reset as well. In Icarus 13, ``$isunknown`` of a concatenation inside an automatic task returns 1 even when every bit is known. The test now checks each output vector on its own.

Output trim
-----------

Trim steps read before they settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim bench stepped the code through all 64 values in one transient, holding each for 5 us and reading VREF 3 us in. It found VREF rising over every code, but steps from 0.22 to 0.59 % in the 0.50 V range and 0.11 to 0.40 % in the 0.80 V range, and VREF still moved by two steps within the last microsecond of a hold. A code step leaves a slow tail through the loop: in the 0.80 V range 8 % of a one-code step was still to come 14 us after it. The bench now sets each code with ``alter`` at a stop of the transient and resumes, holds it 40 us and reads the last 2 us, and prints the drift over the 2 us before that.

Code sweep as a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of the code, with the bits made from one swept source, would have been faster, but the first point of every sweep falls back on the power-up transient (``optran``), and that transient stalled on a dummy npn13G2 of the extracted core (all terminals on VSS) with "timestep too small". The same transient succeeds in front of a plain ``op``, and the sweep's continuation is never reached. The trim bench and the trim search are transients.

Resumed transients that stepped over the reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A trim search with ``tran 0.2u 2m 0 2u`` ran in a fraction of the time, because after each resume ngspice took steps of 20 us and more and stopped before the time it was given. The measurement windows then lay past the last point ("out of interval"). With the default largest step (the print step, 0.5 us) the stops land within half a microsecond of their time.

A stepped code stalled the solver in some mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first full trim search (run P1, 30 samples at tt) lost 5 samples to "timestep too small" in extracted npn13G2 instances about 0.05 us after an ``alter``. An ``alter`` at a stop steps its source with no breakpoint, so the solver met a full-swing edge inside one step. Each code bit of the trim bench and the trim search now reaches the circuit through 10 k and 10 pF (0.1 us).

The search then still stalled where RANGE rose between the two searches, in a Q2 device (x805), as the harness inverter flipped: 6 of 30 samples with RANGE through the same RC (run P2), 6 of 30 with a 1 us PWL edge (P3) and 11 of 30 with a 10 us PWL edge (P4). On sample 5, a 0.1 us tmax, the trapezoidal method and a gmin of 1e-10 failed in the same place, and the 1 us edge ran through when code080 had been set equal to code050 beforehand. So the stall comes with a RANGE edge that also changes the trim code. Each range is now searched in its own transient with RANGE held from power-up, as a tester may do. Whether a RANGE edge between unequal codes upsets the circuit or only the solver is open (design review T7).

The review bench toggle_codes (run E1) toggles RANGE with code050 at 0 and code080 at 63. With a charge tolerance of 10 pC it still stalled in 18 of 30 samples, always in the first Q2 device and with the core's nodes at rest, while the 12 samples that ran through settled in 12.55 to 12.64 us. So the stall looks like the solver's, though it is not shown, and it stays open.

Power-up transients that stalled once the trim cell was in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole run with the trim cell's muxes in the top level (S3) lost operating points: every tc run missed 3 to 9 of its 22 temperatures, and psrr and loop failed at fast_hot, each with "Transient op failed, timestep too small" in the power-up transient (``optran``) that stands in for the operating point, after which every node read NaN. The tc deck at tt in the 0.80 V range fails at -20 C every time, which made it the test case. These were run on it, one at a time, in scratch copies:

- the six switch gates tied straight to the rails, as before the trim cell: runs;
- the muxes taken out and the inverters fed from the codes: runs;
- the muxes' select tied to VDD instead of the RANGE net: runs;
- the codes from the rails instead of the kit tie cells: fails;
- a transient step of 0.02 us instead of 0.1 us: runs;
- 0.05 us: runs there, but a tc run at tt in the 0.50 V range then failed at 0 C;
- rshunt of 1e10, gmin of 1e-9, cshunt of 1e-18 to 1e-15, maxord=1, trtol=50 or the trapezoidal method: fails, or runs at one temperature and fails at another;
- the 38 dummy npn13G2 of the extracted core left out: fails, now naming a Q2 device;
- a supply ramp in the optran's source: the transient runs, but the operating point lands in the zero-current state.

So the stall comes with the muxes switching during the power-up transient, which starts with every node at 0 V and the supply at its full value, and a fine enough step gets through it. The benches with one or two operating points (psrr, loop, noise and the offset review) now use 0.02 us. tc takes one power-up at each of 22 temperatures, and at 0.02 us it would pass its time-out, so it stays at 0.05 us and is listed in signoff/pending while a point can still be lost. The stalls are not random: run S6 (commit 4fb55d0, whose benches equal those of S5) lost exactly the same temperatures (for example 0 and 5 C at tt in the 0.50 V range, and -5, 0, 35, 40 and 45 C at fast_hot in the 0.80 V range). A retry with a finer step at a failed temperature would be cheap, but ngspice prints the failed attempt as an error, which voids the run under signoff. A DC sweep of temperature, which needs one power-up only, stalled in its first point on a singular matrix at a dummy npn13G2. The way out is an operating point that does not start from an instant supply step, for example a ramped transient at each temperature read after it has settled.

tc now reads each point at the end of its own power-up transient with the startup bench's 10 us supply ramp, and no longer takes an operating point. In run H1 no point was lost at any corner, and the box TC was 2.42 / 4.11 ppm/C at tt, 4.71 / 3.82 at slow_cold, 4.52 / 2.64 at fast_hot and 10.15 / 1.98 at ff_wcs_cold (0.50 V range / 0.80 V range). A run of 70 us was still moving by 17 uV over its last 10 us in the 0.80 V range at slow_cold and -20 C, and about 0.2 uV after 100 us, so each transient lasts 120 us and the deck fails if VREF moves more than 5 uV over the last 20 us or the supply current is under 3 uA. The points agree with the optran ones that S5 kept (for example 0.498926 V at -20 C at tt in the 0.50 V range), and a corner's two ranges take about 11 minutes.

Small-signal state that depends on the power-up step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the finer power-up step, run S5 read 342.9 uVrms of noise at tt where S3 read 321.6 uVrms, and a phase margin of 80.3 and 77.4 deg where S3 read 75.2 and 72.7 deg, while VREF, the supply rejection and the DC loop gain agreed to four digits. The circuits were the same. In scratch copies of the noise deck at tt (run D1) the power-up step gave 321.6, 332.3 and 342.9 uVrms at 0.1, 0.05 and 0.02 us, and 342.9 uVrms again with a 300 us transient, while every node voltage agreed to 1e-8. So the operating point was the same, and the small-signal state was not. The PSP103 MOS parameters agreed to 1e-4, but every npn13G2 showed an extra gpi and a gmu equal to its junction capacitances times the integration coefficient of the last transient step (for example gmu of 1.03e-8 S at 0.1 us and 7.20e-8 S at 0.02 us). ngspice's VBIC adds the capacitor companion conductance to its junction conductances during a transient, and the small-signal load before ``ac`` or ``noise`` does not store them again, so they stay as left by the power-up transient.

The loop and noise benches now write the transient's solution out, load a copy of the deck with a ``.nodeset`` at every node (gruref/nodeset.py), and run their small-signal analyses there, where ngspice reaches the same state by gmin stepping. A check after each run (``gruref.measure dcsolve``) fails it if that solve fell back on a power-up transient. The noise is then 307.8 uVrms at all three steps (D1), and ``signoff sim`` gave 307.8 uVrms and a phase margin of 72.4 / 71.7 deg at tt (run D2). The DC figures (VREF, psrr, tc) never saw this, because they read node voltages only. Each small-signal analysis costs about 80 s more for the gmin stepping. The next section replaces the transient and the gmin stepping with a seeded solve that needs neither.

Operating points from one power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-up transients made CI slow. tc ran a 120 us transient of the extracted core at each of its 22 temperatures, 400 to 460 s a corner and range on the machine of run Q1 and 940 to 1090 s on that of RV1, and psrr and loop took 100 us transients at 0.02 us for their operating points, 75 to 372 s a run in Q1. So each of these benches now powers up once and takes its operating points from DC solves seeded with that state.

A seeded solve did not converge at first, even with an exact DC solution as its nodesets: at tt ngspice went on to gmin stepping at 30 and 35 C, and at -20 C gmin and source stepping failed and the transient fallback ran from a supply at 0 V. The cause is the 38 dummy npn13G2 of the extracted core, whose four terminals all sit on VSS. VBIC starts every junction at its critical voltage in the first iteration of a DC solve, and from there a lone npn13G2 with grounded terminals never converges at 25 to 35 C and 50 to 85 C at tt, while it does at -20 to 20 C and at 40 and 45 C. The same solve on the schematic core, which has no dummies, took 7 iterations, and so did the extracted core with the dummies taken out in a scratch copy. The earlier failures of ``dc temp`` at its first point, on a dummy npn13G2, were most likely the same. The copy of the deck now marks every npn13G2 ``off``, which starts its junctions at zero bias, the dummies' own solution, and changes nothing else, while the nodesets hold the working transistors at the power-up state.

At the default reltol of 1e-4 the sweep at tt in the 0.50 V range then stopped 20 uV short of the solution from 75 C up. A solve seeded with that point converged to 0.498804 V, the power-up transient's value at 75 C, and a 200 us transient from there stayed at it. With a reltol of 1e-6 for the DC solves every point agrees with the old bench.

Each bench now runs the power-up transient with the 10 us supply ramp once (tc at -20 C, the others at the corner's temperature), writes its last 0.5 us to an ASCII raw file, loads a copy of the deck with the last point as nodesets and every npn13G2 off (gruref/nodeset.py), and solves there. tc sweeps from -20 to 85 C, each point seeded with the one before, psrr solves at the power-up supply and then at 1.14 and 1.32 V, and loop and noise solve once before their small-signal analyses. ``gruref.measure`` fails the run if any solve after the copy was loaded left Newton iteration for gmin stepping, source stepping or a transient, if the first solve lands more than 5 uV or 0.1 % of loop current from the transient, or if any point is not in the working state. A working point has the start-up released (at most 0.2 V of VSG on its switch), G at least 0.2 V below VDD, and the start-up's sense voltage, a copy of the loop current in rhigh, within 10 % of the point before. The supply current could not serve for the last check, because it moves by 11 % over the supply range at slow_cold.

Run Q1 is the old method on the decks of f781844 (the six-section circuit of H1) and Q2 the new one on the same circuit, each bench at every corner and range:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 13 13

   * - Corner
     - tc, 0.50 / 0.80 V range, Q1 (ppm/C)
     - tc, Q2 (ppm/C)
     - tc time, Q1 (s)
     - tc time, Q2 (s)
   * - tt
     - 2.4247 / 4.1065
     - 2.4237 / 4.1135
     - 463 / 408
     - 26 / 27
   * - slow_cold
     - 4.7056 / 3.8227
     - 4.6984 / 3.8248
     - 428 / 453
     - 27 / 30
   * - fast_hot
     - 4.5176 / 2.6365
     - 4.5075 / 2.6382
     - 417 / 396
     - 26 / 26
   * - ff_wcs_cold
     - 10.1468 / 1.9794
     - 10.1469 / 1.9820
     - 435 / 428
     - 25 / 30

Every point of Q2 lies within 0.63 uV of Q1, whose deck printed VREF to six digits (1 uV steps), and the Q2 points rounded to six digits give Q1's box TC to the fourth decimal in all eight runs. Printed to two decimals, as in H1, six of the eight agree, and at slow_cold and fast_hot in the 0.50 V range Q2 reads 4.70 and 4.51 where Q1 and H1 read 4.71 and 4.52. The old deck with every digit printed (run Q1F) gives 4.6979 and 4.5081 there, within 0.13 uV of Q2 at every point, so those two last digits came from the rounding of the old printout. loop and noise gave every figure of Q1 in Q2 to the last digit printed. psrr differs by at most one unit in the fifth digit, for example 51.645 against 51.646 dB at fast_hot in the 0.50 V range, because the operating points of Q1 were the ends of 100 us transients and those of Q2 are DC solutions, and to the tenth of a decibel every supply rejection is the same. A psrr run now takes 26 to 32 s against 84 to 172 s, a loop run 28 to 35 s against 75 to 372 s, and the noise run 26 s against 175 s.

Major-carry step under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In run P1 one sample trimmed to 0.281 % from 0.50 V and another to 0.168 % from 0.80 V, beyond the plan's half step (0.21 % and 0.13 %). Both searches ended beside the major carry (code 31 to 32), where that sample's step was 2.0 and 1.5 steps. The plan's half step holds for ideal parts. The kit's rhigh mismatch is about 2.7 % of one unit of 1 um by 3.5 um, so b5 (8 units) against b0 to b4 (7.75 units) has a spread of about 0.1 unit, 0.4 of a step, at the major carry. Not mended yet: larger trim units, or a segmented top section, would narrow it (design review T6).

The trim now has seven sections with a 1/8-unit step, middle code 64, from section units of four times the string unit's area (two in series by two in parallel). Over 30 mismatch samples at tt on the extracted core (run TS1, ``make trim-steps``, doc/trim_steps.csv) the carry's spread is 0.40 step (0.05 unit) as planned, and the largest step was 0.434 % (0.50 V) and 0.272 % (0.80 V), 2.07 and 2.09 nominal steps, at the major carry (code 63 to 64). Every other code's largest step was at most 0.323 % and 0.201 % (1.5 nominal steps, at the carry into b5, code 31 to 32 and 95 to 96). The residual of 0.21 % and 0.13 % holds on every step below 0.42 % and 0.26 %, so one sample of 30 has a carry where a target in the middle 3 % of that step would be missed by up to 0.007 %. The search result over 30 samples is in doc/trim_search.csv.

RANGE edges between unequal trim codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench toggle_trimmed changes RANGE five times between unequal codes (0 against 127, 0 against 63, 64 against 63). On the schematic core at tt it ran at nominal, but 23 of 30 mismatch samples stopped with "timestep too small" 20 to 50 ns after one of the edges (run T7A), at every one of the five edges. ngspice named the first Q1 device, whose current check fails once the step has collapsed, but the core's nodes were at rest: at the last accepted point RANGE had moved by 3 mV, and the harness's second inverter was halfway through its edge. Scratch runs on four of the stalled samples then showed where it comes from:

- an ideal 0.1 us ramp on RANGE instead of the kit inverter's edge: all four ran, and the G excursion fell from about 41 mV to 15 mV;
- the same 50 ns low-pass in front of the output block's RANGE input only: two of four still stalled;
- the same low-pass in front of the trim cell's mux selects only: all four ran, with an excursion of about 12.5 mV;
- the switch gates through 200 k each (about 0.6 us with their gate capacitance): still stalled;
- the options itl4=100, abstol of 1e-11 and 1e-9, gmin of 1e-10, vntol of 1e-5, reltol of 1e-3, the trapezoidal method or trtol=1000: most samples still stalled, and trtol=1000 moved the G excursion from 41 to 4.4 mV, so it changes the answer;
- a 0.02 us step for the whole transient: 18 of 30 samples still stalled (run T7B).

So the stall comes with a logic-speed edge on the seven mux selects, which flips every mux, inverter and 1400 um switch at once and kicks G by about 40 mV. The trim cell now takes its select through an rhigh of about 100 k and a 0.5 pF cmim (about 50 ns). With that, 2 of 30 samples stalled (run T7C), both at the carry edge, 89 ns after it, while the select crossed mid-rail and VDD dipped by 0.7 mV in the package inductance. The trim cell now also has 5 pF of cmim decoupling across its supply, and all 30 samples ran (run T7D), settling in 12.91 to 13.07 us with a G excursion of 10.9 to 13.3 mV. The two changes make the circuit quieter, since G moves about a third as far on a RANGE change with codes apart.

On the extracted core the nominal run passed at every corner (run X4), but 2 of 30 samples still stalled at tt (run T7E, samples 16 and 20), both 91 ns after the carry edge at 340 us, again as the select crossed mid-rail. A select filter of twice the capacitance (1 pF, about 100 ns) ran those two and stalled 5 others (run T7F), each about 128 ns after an edge, when that slower select crossed mid-rail. So the stall follows the moment the seven muxes flip, whatever the edge rate, and 0.5 pF stays. The two stalled samples ran at a 0.02 us step, the same circuit, and settled in 13.26 and 13.32 us, within the 13.28 to 13.40 us of the 28 others. Which device's equations fail at that moment was not found, and the stall stays in signoff/pending.

Model and trim benches still on transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With tc, psrr, loop and noise on seeded DC solves, a .ci/run on a clean clone of commit 62f921e (run C2, stopped in its faults stage, with other runs sharing the machine) passed every spec item in a spec stage of 1500 s and showed where the rest of the time went: the model bench took 446 to 482 s a corner, most of it in two whole-circuit runs of 340 s that each took a 100 us transient at nine temperatures, and the trim bench took over 12 minutes a range for its 128 holds of 40 us. The planted fault startup_leak runs the model bench again at every corner. Both now take one power-up and then DC solves in the seeded copy, with the same working-state checks. The model bench sweeps temperature in 1 C steps from the corner temperature down to -20 C and up to 85 C and reads its comparison temperatures from the sweeps (3 min 22 s at slow_cold against about 8 min). The trim bench powers up at code 0 and sweeps the code to 127 (1 min 53 s for both ranges at tt).

The model bench's figures equal those of the transient version to the digits it printed before (for example err_mv 0.124 against 0.12352 at slow_cold, 0.375 against 0.37544 at fast_hot and 0.61 against 0.61039 at ff_wcs_cold), since the old deck echoed VREF to 1 uV. The trim bench's figures agree to four digits except where the old 40 us hold had not settled: the largest step in the 0.80 V range reads 0.13312 % against 0.13324 %, and the major carry 0.96821 against 0.96859 steps, differences of 0.1 % of a step, the size of the slow tail that the hold left (8 % of a step after 14 us).

CI above 20 minutes
~~~~~~~~~~~~~~~~~~~

With every operating point on seeded DC solves, a clean-clone ``.ci/run`` took 27 min 22 s (R1): spec stage 924 s, faults 469 s and the core's configuration 215 s. Running both configurations at once, with 4 trim-search samples in CI instead of 8, gave 26 min 8 s (R2), because the run is bound by the 8 cores rather than by any one bench. What fills them is the startup bench (three 200 us ramps in each of 8 runs, 110 to 130 s each), the model bench at every corner (about 270 s with two threads) run again in the startup_leak fault, 30 mismatch samples of the dc bench (about 28 s each) and the toggle transients (150 s a corner). Each of these could take its settled state from a seeded DC solve as the others now do, except the start-up and toggle transients, which are what those rows measure. Runs R3 and R4, with the same work, took 27 min 58 s and 29 min 32 s. The time stays in signoff/pending.

Power-down and the margins
--------------------------

A fast supply step through the trim switches' gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With VDD stepped from 1.14 to 1.32 V in 100 ns, VREF moved by 31 to 43 mV at the four corners (runs ls2_tt to ls2_ff_wcs_cold of the line_step bench, settling in 7 to 19 us). The six switches closed at code 64 are 1400 um thick-oxide devices whose gates the trim cell's inverters drive from VDD, so a supply step moves their channel charge, roughly 13 pF times 0.18 V, into the string foot. At code 64 the foot returned to VSS only through b6 (8 units, 42.6 k), so the foot rose from 66 to 191 mV for about 0.8 us (run ls1_tt) and VREF followed through the string. With the trim cell on a quiet 1.14 V source the step fell to 7.1 mV (diag/lsq), and with the sections in reverse order to 7.4 mV (diag/rev). The sections now run from b6 at sbot down to b0 at VSS, so at the middle code the closed switches sit between the foot and VSS and their charge goes straight to VSS: 34.1 to 7.37 mV at tt in the 0.80 V range (run ls_rev_tt). The layout script places the sections as before and only connects them in the new order. Two switch bars then met one Metal3 riser 0.06 and 0.08 um apart and left notches (M3.b), so pads on one riser closer than the Metal3 space are now joined.

The floor bias moved the whole amplifier bias with VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rest of the step came from the loop. An AC run from the seeded operating point at tt (diag1) gave vcas minus VDD 0.224 V/V and nbias 26 mV/V already at 1 kHz. The floor bias, a PMOS with its gate at VSS, draws about 50 nA that rises steeply with VDD, and through nbias it moved the tail, the second stage and the vcas stack, which the loop corrects only below a few kHz. The floor now sits in the start-up behind a switch on y, so it stops at release and in power-down. The step's settling fell from 7.65 to 4.10 us and the step from 7.08 to 6.75 mV (ls_fl_tt). During the 100 ns edge itself vcas still lagged VDD by 77 mV through its 2.3 M stack, and 2 pF from vcas to VDD brought the step to 5.99 mV (ls_cc_tt) and raised the phase margin at ff_wcs_cold from 61.7 to 67.5 deg (v2 loop). Three other attempts did not help and were not kept:

- vcas from its own copy of G instead of nbias: 7.37 to 7.08 mV (ls_nc_tt);
- 1 pF from G to VDD: 5.74 mV, and the margin at ff_wcs_cold fell by 4.7 deg (v3);
- 2 pF from o1 to VDD, since o1 sits between the large XMp2 gate and a few tens of fF to VSS and lagged the edge by 9 mV: 9.24 mV, and the margin at ff_wcs_cold fell to 34 deg (v4).

With the noise change below the step was 5.07 mV at tt (m4). The output filter of the next section, which also filters the step, brought it to 3.04 mV at tt and 2.40 mV at slow_cold (m9).

Noise of the mirror
~~~~~~~~~~~~~~~~~~~

Larger devices lowered the flicker of the mirror and the amplifier load, and the amplifier was brought to three times its gm1 with three times Cc, 245 uVrms at tt (the noise branch's run N1). The attempts that lost the phase margin are kept here:

- the load and XMp2 at L = 4 um (four times the area) halved the load flicker, but the margin at ff_wcs_cold fell from 80.9 to 47.9 deg through the larger gates on o1a and o1;
- M1 to M3 at L = 16 um halved their flicker but put about 8 pF more on G, and with Cc at 18 pF the Rz window closed (4 units gave 57 deg at ss_bcs_hot, 6 units 18 deg at ff_wcs_cold);
- M1 to M3 at W/L = 1 cut their channel noise, but they then sat at their saturation edge and the G-only loop gain at ss_bcs_hot fell to 14 dB;
- with the larger gm1 one Rz unit flipped the ff_wcs_cold margin between about 70 and 18 deg, because Rz minus 1/gm2 spreads five times over the corners; ten units in XMn2 widened the window.

With the floor bias off after release and the vcas capacitor, the margin at fast_hot read 59.8 deg with Rz at 5 units (m6), and 6 units give 64.6 deg there (m7b). The noise then read 252.9 uVrms at tt (m8_base_noise). What remained was mostly the channel noise of M1 to M3, which area does not lower: M3's current noise at 1.56 uA alone gives about 115 uVrms over 100 kHz at the 0.80 V tap. A 3 pF cmim on each tap puts a pole near 40 kHz below most of it, 216.0 uVrms at tt (m8_noise_tt), and slows the RANGE change at slow_cold from 15.6 to 22.7 us (m8_toggle_slow_cold), within its 50 us. The line-step bench's first edge then came before the power-up had settled to 0.1 % in the 0.80 V range (m8_line_step_tt), so the edges moved from 60 and 90 us to 100 and 130 us.

Supply rejection at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply rejection at fast_hot was 51.5 dB. M3c has only 0.10 to 0.12 V across it at 1.14 V and needed about 2 mV more VSG than M1c, so s3 sat 2 to 3 mV above s1. That offset shrinks as VDD rises, and with M1 to M3 near their knee the M3 to M1 ratio moved 0.046 %. M3c two fingers wider cancels the extra VSG (76.2 and 72.6 dB at fast_hot, run p1_fast_hot). In the 0.50 V range a further 4 dB came from the gate current of the 4 um2 XT5n, whose gate sits at VDD and whose current into t050 rose by 0.9 nA over the step at fast_hot, so XT5n is now 0.5 um wide. Shorter or longer cascodes (L of 2 um) and a stack of two Rcas units moved the ratio by 0.06 to 0.11 %.

Power-down current at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first power-down cut drew 138 and 130 nA at fast_hot against 100 nA (run pd5_all). Long thin-oxide NMOS with their gates at VSS leak several nA per um at ff MOS and 85 C, and the trim cell's kit muxes and inverters drew 70 to 88 nA, the amplifier's bias mirror 39 nA, and the RANGE inverter with the gate current of the transmission gates 27 nA in the 0.50 V range. The trim cell and the RANGE inverter now sit behind thick-oxide headers that open in power-down, which gave 43 nA (m2_pd_fh), and a thick-oxide footer under the amplifier's NMOS mirror gave 8.1 nA (m6_pd_fast_hot). The register keeps the codes, so the trim cell gives them back when the header closes.

The first pd bench held PD high from the supply ramp. A start-up that latched off after its first release still woke there, since it had never released (run fB_pd_tt), so the bench now powers up first and then pulses PD. Gating the injection from G was tried for that fault and also failed the supply ramp, since G follows VDD during the ramp (fA runs). With the latched start-up the loop still came up after PD at slow_cold and ff_wcs_cold in the 0.80 V range (run f7_latched_r1), so the wake row there does not test the start-up, while tt and fast_hot catch the fault.

The model bench's wake trials went up to a time constant of 256 us, whose trial never woke inside the power-down cycle, so the fit failed (m10_model_tt). The trials now stop at 64 us.

The first CI of these circuits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run R5, the clean-clone ``.ci/run`` of commit 39df0bb, found three things that the scratch runs had not:

- The model bench failed its wake fit at tt and fast_hot: the circuit woke in 28.7 and 19.0 us, and the model with its smallest trial time constant took 31.1 and 19.7 us, because the wake only delayed the supply-ramp start-up, which is slower than a restart from power-down. The model now restarts after PD with its own fitted time constant (commit 5dd557d). Its first version integrated ``ddt(tau * V)`` with a time constant that changed over a millisecond, which moved the start-up state by percents and failed 12 checks of the logic bench, so the time constant now multiplies ``ddt(V)``. The model bench on that commit (M5) then failed the start-up fit at fast_hot and ff_wcs_cold: at zero supply PD read as half set, so every supply ramp counted as a restart after PD and took ``tau_wake``, whatever the trial ``tau_start``. PD now counts only above the release supply (commit 708c5e3).
- The pd bench raised PD at 50 us, but with the output filter the start-up from its 1 us supply step had not settled at slow_cold and ff_wcs_cold in the 0.80 V range (VREF 0.7955 V), so the measure reported the run length. The first pulse is now at 100 us, and the wake reads 41.7 and 37.5 us there (runs pdT_sc, pdT_fwc).
- The trim bench's seeded DC solve at code 0 no longer converges directly. Dynamic and true gmin stepping and source stepping failed, and ngspice fell back on a transient op, which the bench's working-state check refuses. The power-up before it reached the working state (VREF 0.4328 V at code 0, start-up released). The cause is not found yet.
- The box TC rose from 2.64 / 4.27 to 11.39 / 9.81 ppm/C at tt and to 21.09 / 16.46 ppm/C at fast_hot, still inside 30 and 60 ppm/C. The noise branch alone gave 2.34 / 3.93 ppm/C at tt (its run N2), on circuits without the supply branch's wider M3c, the reversed trim sections and the power-down devices, so one of those or a later change moved it. With M3c back at 8 fingers the TC at tt reads 3.68 / 5.23 ppm/C (run tcA), so the two extra fingers, which cancel M3c's extra VSG over the supply step at fast_hot, make the M3 to M1 ratio move with temperature. Without them the supply rejection at fast_hot falls to 53.2 / 49.2 dB (run psA_fh) against the 55 dB margin, so M3c stays at 10 fingers for now, and a mend that keeps both is open.

CI time and the trim sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~

The last CI on record, on commit 3f5c177, failed after 6955 s, close to CI's 120-minute limit. The run folders of R5 (their files' times) showed where the time went: the dc bench's 32 runs, each a 200 us transient at a 0.2 us step, took 7,849 s of run time; the core configuration's core bench took 1,300 s a run, with two DC sweeps and one operating point from scratch at each of 22 temperatures; every seeded DC solve took about 10 s; the model bench took 1,000 to 1,200 s a corner; and the trim bench ran out its 30-minute time-out. The mends, each checked against R5's figures:

- A seeded DC solve of psrr at tt took 10 Newton iterations but 9.4 s of matrix loads, against 11 ms a load in a transient step (run sp1): the loads of ngspice's nodeset phase grow with the seeded nodes, and the drawn core alone has 1,745. Leaving every core node unseeded sent the solve at 1.14 V at tt and the first solve at slow_cold, 0.80 V range, to gmin stepping (run sp2). Leaving only the core's unnamed extracted nets and its resistor units' inner nodes unseeded, with nq2 and the switch nodes kept, every solve converged in 10 to 14 iterations with 1.2 to 2.9 s of loads (run sp3).
- The power-up transients let the step grow to 1 us and keep their last 5 us; at the first try they kept 0.5 us, which held one or two points, and in some runs the control blocks' indexing failed (sp2). The dc bench now reads the seeded operating point instead of the end of a 200 us transient. sp3 gave R5's figures to the printed digits for dc, tc and psrr at all four corners, in 6 min 27 s for their 24 runs.
- The core bench servoes na and nb to one current with a behavioural source and feeds the branch current into the string top, one temperature sweep a run. Seeded at ab alone it balanced at -12 mV on 17 nA of leakage in both branches (core1); seeding na, nb and nq2 holds the working branch. Its eight runs took 51 s, and core_tc reads 5.23 / 5.37, 2.25 / 2.09, 1.41 / 1.51 and 1.81 / 1.81 ppm/C against CR1's 5.25 / 5.40, 2.29 / 2.12, 1.43 / 1.54 and 1.85 / 1.84 (core2): the old bench found the balance by linear interpolation on a 0.25 mV grid.
- The startup, toggle, toggle_trimmed and line_step transients let the step grow to 0.5 us. Their figures moved by at most 0.1 us and 0.01 mV (tm1), and toggle_trimmed at ff_wcs_cold, which stalled ("timestep too small") at 5.48 us of its supply ramp in R7, ran through at 29.13 us.
- The model bench's amplifier fit swept G from 0 V to VDD, and above 0.886 V at slow_cold, with M1 to M3 off, each point fell back on gmin and source stepping, more than 8 of the bench's 12 minutes there (md1). It now sweeps VSG from 0.25 to 0.75 V, around the working points' 0.40 to 0.50 V, which gave the same fit within 1 uV of offset in 63 s (run amp1). The bench runs four ngspice jobs at once instead of two, and its start-up and power-down transistor runs let the step grow to 0.5 us; on md1 model_agreement read 0.235 mV at tt and 0.183 mV at slow_cold.

Run R7, the clean-clone ``.ci/run`` of commit 2a38341, which had the first three mends, took 50 minutes for its spec stage and passed 21 of 36 items; it was stopped in its fault stage, where each fault's bench ran its corners one after another (the startup_leak fault's model bench spent 17 minutes at slow_cold before moving to tt). line_step and line_settle did not run, because the line-step deck sets its own supply and the rows did not say so.

The power-up step of 1 us costs robustness in mismatch: over 30 samples at slow_cold in the 0.80 V range, psrr's power-up stalled ("timestep too small") at 5.1 to 6.7 us of the ramp in 6 samples (mm_psrr_sc), and with the step held to 0.1 us in 1 (mm_psrr_sc01). CI's only mismatch row, dc at tt, runs through; the step of the seeded benches' power-up is open in signoff/pending (mismatch_13).

The trim bench's DC sweep over the codes still leaves Newton iteration. Swept in pieces from its code-0 seed it fails between codes 3 and 8, and an operating point seeded at code 4 converges in 50 iterations while those at codes 3 and 5 fall back on gmin stepping (run tb1). A reltol of 1e-5 (tb2) and a sweep in eighths of a code, the bits moving one at a time (tb3), fell back as well. The cause is not found, and the nine trim rows stay in signoff/pending. Commit afb934d moved the trim bench's block to the top of signoff/gruref.toml to start it first, but signoff runs the benches in the order of the rows, so R8 still ended on the trim bench's time-out; the block is back beside its rows (2503ed7).

A faster solve, and the stalls it showed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R8 took 65 minutes against 20. A power-up transient of the dc bench at tt spent 33.6 s in 1,566 Newton iterations, 21 ms an iteration (run s1). The extraction writes each finger of a MOS as its own instance: the seven trim switches of the drawn core are 430 PSP instances of 20 um on 14 distinct sets of nets, and 80 rhigh and 38 npn13G2 dummies have all their terminals on one net. ``layout/merge_fingers.py`` now merges fingers with the same nets and parameters into one instance with m = their count and drops the one-net dummies; that is exact at every corner, and in mismatch the kit scales a MOS instance's threshold and mobility spread by 1/sqrt(m), the spread of the mean of m fingers, so the statistics hold. Every draw after the first merged device moves, though, so a mismatch sample of a given number is another part than before (the mismatch row read 1.35 % in R8 and 1.30 % in R10). The npn13G2 arrays stay one instance per emitter, because the kit draws one area factor per instance and does not scale it by m. With the merge the transient took 16.6 s, and with KLU in place of Sparse 1.3 8.7 s, VREF to the printed digits (runs s1 and mg1). ngspice runs no noise analysis with KLU, so the noise bench switches back to Sparse 1.3 for it (216.05 uVrms at tt, as before). Run mg2 gave R8's figures for every bench at tt.

R10, the clean-clone ``.ci/run`` of commit f7a8bb5, took 18 min 10 s, with gruref's spec stage at 585 s and its faults at 394 s, but failed: transients that had run through with Sparse 1.3 stalled with KLU ("timestep too small", trouble reported in the first unit of the Q2 array): startup at slow_cold in the 0.80 V range 6.6 us into the supply ramp, toggle_trimmed at slow_cold, fast_hot and ff_wcs_cold at a RANGE edge, and the trim search in samples 1 and 3; with the startup run stalled, the startup fault could catch nothing. The same startup run stalled at the same time on the unmerged netlist with KLU, ran through with Sparse 1.3 (86 s), and ran through with KLU when the 64 Q2 units were one instance (a test of the cause only, since it would spoil their mismatch) or when a pivot had to be at least a hundredth of the largest entry of its column instead of a thousandth (``pivrel=0.01``, 28.6 s; runs su). With a hundredth every R10 stall ran through (runs pv), but the whole signoff run of commit 48d43b1 (sr11) stalled in the startup fault's run at slow_cold, 5.3 us into the ramp. That run ran through with a pivot of at least half its column (``pivrel=0.5``), with a maximum step of 0.2 us, with a reltol of 1e-5, with Sparse 1.3 or with 1 fF on every node (``cshunt``), but not with a tenth (runs fo). The signoff run with ``pivrel=0.5`` (sr12, commit 603426e) then stalled in pd at ff_wcs_cold, 0.80 V range, at the 1 us PD pulse, and in the model bench's power-down cycle at slow_cold under the startup_leak fault. Nine runs that had stalled with one setting or another were run again with each candidate (runs rb): KLU with pivrel 0.5 stalled two of them, 0.9 two others, 0.5 with cshunt one more, and Sparse 1.3, with its default pivots and with 0.5, ran all nine through. KLU's factors follow the pivot threshold chaotically here, so the transients went back to Sparse 1.3, and only the benches of the operating point (dc, psrr, loop, tc, psrr_ac, noise and trim: the power-up and the seeded DC solves) and the model's two DC fits switch to KLU with pivrel 0.5 in their control blocks; every nominal run of dc, psrr, loop, tc, noise and the fits went through with it in R11, R14 and R15, while the trim bench's 0.80 V sweep, which ran through in R11 and mg6, had not finished within its time-out in R14, R15 and R16 (signoff/pending). R15 and R16, the clean-clone ``.ci/run`` of e34faa9 and 8b3f68e, were green in 30 min 41 s and 34 min 11 s, against 20 minutes (signoff/pending, ci_time). cshunt moved the phase margin at tt by 0.7 deg (mg4) and was not taken. R11, the clean-clone ``.ci/run`` of that commit (48f0e3e), took 31 min 53 s (gruref's spec 1027 s, faults 752 s) and failed on one run: the model bench's power-down cycle stalled at fast_hot 86 us in, at the wake, with its 0.5 us step. With 0.2 us it ran through there and at the other three corners, with and without the startup_leak fault (runs pdc), and the model bench keeps that step (commit 6f0cb17). The transients on Sparse 1.3 cost time: R11's runs add up to about 7,600 s, of which the model bench took 1,508 s, the trim search 1,059 s, startup 1,043 s, dc 695 s and pd 675 s. With KLU and pivrel 0.5 the trim bench's sweep in the 0.80 V range runs in Newton iteration in under 2 minutes and meets its six rows there (sr12, mg6): -8.31 and +8.17 % at codes 0 and 127, steps 0.123 to 0.132 %, the carry 0.95 steps, every code rising, and code 64 at 96.001 units below top.

The stalls come in the supply ramp, 5 to 7 us in at slow_cold, where VDD passes 0.6 to 0.75 V and the logic settles: in a stalled psrr sample (dbg2) the harness's tie-low cell snapped its output from 0.31 V to 0 V at 5.3 us, and that PD edge pulled the start-up's node fl, which has no capacitance of its own but the 15 um2 gate of XMfl, to -4.3 V; with 5 fF on fl it went to -0.88 V, and the run still stalled at 6.5 us, while the trim cell's logic settled. Over 30 mismatch samples of psrr at slow_cold in the 0.80 V range, the power-up stalled in 7 samples with a hundredth, 3 with a half, 4 with cshunt, 4 with a 0.2 us step and none with a 0.1 us step, which made the power-up three times as long (runs mmA). The benches keep their 1 us power-up step, since CI's one mismatch row runs at tt and every nominal run goes through; the design-review runs over mismatch list their stalled samples.

The trim sweep, again
~~~~~~~~~~~~~~~~~~~~~

The trim bench's DC sweep still leaves Newton iteration, now at code 1 to 3, with KLU and with Sparse 1.3 alike (tr1). What was tried:

- The same sweep with the trim cell replaced by sources on the seven switch gates ran from code 0 to 12 in Newton iteration (nodig), so the failure is in the trim cell's kit logic cells and not in the string, the switches or the loop. In the kit's mux2, the stack node of the input that is not selected sits between two transistors that are both off, and at DC only leakage and rshunt hold it. With 1 G resistors from those stack nodes to their rail in a scratch copy of the cell the sweep held Newton iteration up to code 6 (stk), and with rshunt at 100 M on every node up to code 12 (r8), while 10 G did not help (r10); neither can stand in a bench of the product, since the first changes a kit cell and the second moved VREF at code 0 from 0.433 to 0.546 V.
- Bits moving linearly between codes in steps of 1/50 code still fell back at 3.36 and 7.52 codes, where bits cross mid-rail in opposite directions (smooth); with gmin and source stepping off, ngspice's transient op at code 3 stalled (og); a gmin of 1e-10 fell back at code 1 (gm); pivrel 0.01 fell back at code 1 (pv).
- A transient over the codes, one code each 10 us with the bits as pulse sources, stalled at code edges with the default pivots, 200 to 470 us into the run, as it was and with trtol 20, tmax 0.25 us, itl4 100 or the trapezoidal method; chgtol 1e-16 ran the 0.50 V range through but stalled the 0.80 V range (runs e1 to e5, v1 to v3, s_a to s_e), and with pivrel 0.01 the edge at 200 us ran through (e1p). But the 3 pF tap filters settle with a time constant of about 4.5 us, so after 10 us VREF still moved by up to 0.38 steps and neighbouring steps read 0.69 and 1.30 mean steps (v2_0, 738 s for the 0.50 V range); a hold long enough for 1 % of a step would take about half an hour a range.

The 0.50 V range still leaves Newton iteration at code 1 or 2 with every pivot threshold and with Sparse 1.3 (runs tp), so its rows stay pending, and the bench ends after 2 minutes instead of spending 30 in gmin and source stepping.

Supply rejection in mismatch at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the merged netlist (commit 48f0e3e, whose psrr deck the later commits keep; run mm13_psrr) the supply rejection over 30 mismatch samples at fast_hot read 54.41 to 104.3 dB in the 0.80 V range, two samples under the 55 dB margin (54.41 and 54.87 dB), and 58.44 dB at least in the 0.50 V range. It is set by how far s3 and s1 part over the supply step, and M3c, with 0.10 to 0.12 V across it at 1.14 V, sets most of that. Three attempts, each over the same 30 samples at fast_hot in the 0.80 V range:

- A1, M3c at 12 fingers instead of 10: 46.84 to 56.17 dB, worse in every sample (run psA a1).
- A2, M3c at 11 fingers: 49.88 dB at least (run psA a2).
- A3, M1c and M2c at 10 fingers instead of 8 and M3c at 12, which keeps M3c's two extra fingers against M1c and puts all three cascodes deeper in weak inversion: 56.70 dB at least, 67.52 dB without mismatch (run psA a3).

At the four corners A3 read psrr 73.7 / 69.1, 70.0 / 65.5, 71.2 / 67.5 and 66.6 / 62.7 dB, the box TC fell from 11.39 / 9.81 to 6.11 / 4.90 ppm/C at tt and from 21.09 / 16.46 to 13.74 / 9.23 ppm/C at fast_hot, the phase margin, start-up and noise moved by less than 0.1 %, and the line step fell from 3.90 to 3.68 mV at fast_hot (run a3c). Its clean-clone ``.ci/run`` (R13, commit 9735cca) then stalled toggle_trimmed at slow_cold at 160.1 us ("timestep too small" in a Q2 unit), and the trim sweep in the 0.80 V range no longer ran through in Newton iteration within its limit, so A3 was reverted (commit 11edf50) for lack of time to mend those runs, and the margin in mismatch stays open (signoff/pending, mismatch_13). Over 30 samples at slow_cold A3 read 67.38 dB at least in the 0.50 V range, with 5 samples stalled or fallen back in the power-up (run mmA3).
