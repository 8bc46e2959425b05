# gruref

gruref is a dual-range, microwatt bandgap voltage reference, a hard IP block on IHP SG13G2 for the analog domain of an optical-link transceiver. It gives 0.50 V or 0.80 V, selected by the RANGE pin, into the high-impedance inputs of the LDO error amplifiers and the bias generator, from a 1.14 to 1.32 V supply over -20 to 85 C.

It is a current-mode bandgap. VBE of Q1 (8 npn13G2) is turned into a current in R1a, and the PTAT difference (kT/q) ln 8 between Q1 and Q2 (64 npn13G2) into a current in R0. An error amplifier holds the two core nodes equal, a cascoded PMOS mirror returns the summed current through a tapped rhigh string, and a transmission gate puts the 0.50 V tap or the 0.80 V top of the string on VREF. A start-up circuit injects current into the core, and gives the amplifier a floor bias, until the loop current passes its release threshold. A 3 pF capacitor on each tap filters the mirror's channel noise. Seven trim sections (1/8 to 8 units, built from section units of four times the string unit's area) sit at the foot of the string, b6 on top and b0 at VSS, each shorted by a thick-oxide NMOS switch. The trim cell (a kit mux and inverter for each section, the mux select slowed to about 50 ns and the cell decoupled by 5 pF) puts the 7-bit code of the present range on the switch gates, and a synthesised 14-bit register beside the block holds both codes. Its reset gives the middle code (code 64, only b6 in), which is the untrimmed state that every row is judged in, so the analog benches drive both codes at 64 through kit tie cells. PD high powers the reference down: G is pulled to VDD, the amplifier's bias, the start-up and the trim cell are switched off by thick-oxide devices, and VREF is pulled to VSS, while the register keeps the codes. When PD falls the reference starts again through its own start-up.

The core (Q1, Q2, every rhigh unit and the seven switches) is drawn by layout/gruref_core.py and is simulated as extracted in every bench. The amplifier, output, start-up and trim cells are schematics with estimated wire loads. A Verilog-A model of the whole reference (model/gruref.va) is fitted from block runs at each corner and carries the long records, and doc/datasheet.rst is the datasheet.

![drawn core](doc/gruref_core.png)

```
                 VDD
      +-----------+-----------+-------------------+
      M1, M1c     M2, M2c     M3, M3c           start-up
      | gates G,  | gates G,  | gates G, vcas   senses G, injects
      na   vcas   nb   vcas   top ----TG----+   into na until released
      |           |           |             |
   Q1 || R1a   R0+Q2 || R1b   string        +--- VREF -- 5 pF and LDO gates
      |           |           t050 --TG-----+
     VSS         VSS          |
                              sbot
                              trim sections b6..b0, each shorted by a
                              thick-oxide NMOS (gates sw6..sw0 from the trim cell)
                             VSS
   error amplifier: inputs na and nb, output G, cascode bias vcas
   RANGE -- inverter -- gates of both TGs, and the select of the trim code
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.14 to 1.32 V |
| VSS | ground | also the substrate |
| RANGE | input | CMOS level of VDD, low selects 0.50 V and high selects 0.80 V |
| PD | input | CMOS level of VDD, high powers the reference down and pulls VREF to VSS |
| VREF | output | 0.50 or 0.80 V into high-impedance gates and 5 pF |
| TRIM_CLK, TRIM_DATA, TRIM_LOAD | input | serial load of the two trim codes into the trim register, at most 10 MHz |
| RESET_N | input | low sets both codes to 64, the untrimmed state. The host holds it low until VDD is valid |

## Results

The figures below come from run R18, the `.ci/run` on a clean clone of commit 8ad1635 with an empty HOME on 2026-12-27 (the shared folder lay beside the clone, and CI reads nothing from it), read from its run folders and reports. 8ad1635 changes only documents against 8b3f68e. R18 is green: it took 15 min 43 s on 8 cores (exit 0), where one dc run at tt in one range took 9.7 s alone on the same machine, gruref_core ended in SIGNOFF PASS and gruref in SIGNOFF OPEN, with every item that failed on the pending list (the trim bench's 0.50 V sweep rows and the trim search's three rows). Its figures equal those of R14, R15 (commit e34faa9, green in 30 min 41 s), R16 (commit 8b3f68e, green in 34 min 11 s) and R17 (commit 7a3faa3, green in 19 min 34 s), and its 0.80 V trim sweep ran through, as in R17. R8 (commit afb934d, 65 min 11 s, green) was the last run of the circuits before the extracted core's fingers were merged; R10 (18 min 10 s, KLU everywhere), R11 (31 min 53 s) and R13 (the reverted cascode sizes) failed on stalled transients, each mended or reverted as doc/failures.rst says; R14 (commit 11edf50) gave every figure below in its spec stage except the 0.80 V trim rows, whose sweep did not finish within its time-out (nor in R15 and R16), and was stopped in its fault stage. The earlier circuits' runs R1 to R4 ended in SIGNOFF PASS for both configurations, and their figures and those of R5 and R8 are in the git history of this file.

In every row of the whole reference the core is the extracted layout, and the amplifier, output, start-up and trim cells are schematics with estimated wire loads. Every row is taken with 5 pF and the gate of one 10 by 1 um sg13_lv_nmos on VREF, and a larger gate load moves VREF and its TC (datasheet, Integration notes). core_tc is the extracted core alone. Each row is held at tt, slow_cold (ss, wcs, 1.14 V, -20 C), fast_hot (ff, bcs, 1.32 V, 85 C) and ff_wcs_cold (ff MOS with wcs passives, 1.32 V, -20 C) unless the specification names fewer corners. Two figures are given as 0.50 V range / 0.80 V range.

| Row | tt | slow_cold | fast_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|
| vref_typ, vref_corners (untrimmed error, %) | -0.145 / -0.178 | +0.022 / +0.013 | +0.168 / +0.045 | +0.012 / -0.108 | within 1 % at tt, 3 % elsewhere |
| supply_current (uA) | 10.05 | | | | at most 13 at tt |
| tc (box, -20 to 85 C, ppm/C) | 11.39 / 9.81 | 16.39 / 15.68 | 21.09 / 16.46 | 12.76 / 5.98 | at most 60 (tc_typ at most 30 at tt) |
| psrr, psrr_margin (1.14 to 1.32 V, dB) | 88.4 / 88.2 | 72.8 / 68.0 | 67.5 / 63.2 | 67.6 / 63.7 | at least 45, own row at least 55 |
| phase_margin (deg) | 71.3 / 71.1 | 79.1 / 79.0 | 64.2 / 64.1 | 80.0 / 79.9 | at least 50, issue 13 at least 60 |
| startup (10 us ramp, us) | 34.3 / 38.9 | 46.4 / 53.3 | 25.0 / 27.7 | 39.4 / 46.2 | at most 100 |
| range_toggle (slower edge, us) | 14.9 | 22.6 | 8.9 | 22.5 | at most 50 |
| range_toggle_trimmed (slowest of five edges, us) | 19.5 | 29.3 | 11.6 | 29.1 | at most 50 |
| noise, noise_margin, noise_corners (10 Hz to 100 kHz, 0.80 V, uVrms) | 216.1 | 209.9 | 223.2 | 204.0 | at most 300 (stretch, tt); own rows at most 250 at tt and 300 at every corner |
| mismatch (sigma/mean, 30 samples, 0.50 V) | 1.30 % | | | | at most 2.0 % |
| model_agreement (mV) | 0.234 | 0.175 | 0.384 | 0.336 | at most 2 |
| line_step (0.18 V in 100 ns, mV) | 1.82 / 3.04 | 1.46 / 2.41 | 2.37 / 3.90 | 1.14 / 2.12 | at most 5 |
| line_settle (to 0.1 %, us) | 6.64 / 7.49 | 8.60 / 8.87 | 5.14 / 5.61 | 7.30 / 8.08 | at most 10 |
| pd_current (PD high, analog block with the trim cell, nA) | 0.51 / 0.48 | 0.20 / 0.19 | 8.11 / 8.13 | 0.73 / 0.70 | at most 100 |
| pd_vref (PD high, mV) | 0.0003 / 0.021 | 0.0002 / 0.003 | 0.002 / 0.191 | 0.0006 / 0.054 | at most 10 |
| pd_wake, pd_pulse (us) | 24.3 / 28.9 | 34.7 / 41.7 | 16.8 / 19.5 | 30.6 / 37.5 | at most 100 |
| logic_bench (failures) | 0 | | | | 0 |
| flow_setup, flow_hold (worst slack, ns), flow_route | 43.76, 0.133, 0 | | | | at least 0, 0 |
| core_tc (extracted core alone, ppm/C) | 5.23 / 5.37 | 2.25 / 2.09 | 1.41 / 1.51 | 1.81 / 1.81 | at most 60 |
| trim_low_080, trim_high_080 (codes 0 and 127 against 64, %), trim_step_080 (%) | -8.31, +8.17, 0.132 (R18; no value in R14 to R16, signoff/pending) | | | | at most -8.27, at least 8.14, at most 0.143 |
| trim rows of the 0.50 V range, trim_carry, trim_rise, trim_ratio_64, trim search | not measured (signoff/pending); in the 0.80 V range carry 0.95 steps, every code rising, code 64 at 96.001 units (R18) | | | | |

R18's stages took (report.json and the log): gruref's spec 494 s (27 of 36 items passed) and its faults 391 s (all five planted faults caught), and gruref_core's DRC 13 s, LVS 4 s, extraction 4 s, spec 12 s and fault 9 s, beside the pytest suite (380 passed in 26 s) and the rule checks before them. R17's took 638 s, 456 s, 18 s, 6 s, 6 s, 18 s and 11 s, and R16's 1132 s, 786 s, 41 s, 11 s, 11 s, 32 s and 22 s. The three largest noise contributors at tt are M2 (128.5 uVrms, 35.4 % of the noise power), M3 (81.7 uVrms) and the amplifier load XMl2 (12.6 %). The loop bench's DC loop gain, broken at G only, is 31.6, 35.4, 23.4 and 37.8 dB at the four corners, and with the mirror's vcas held quiet 69.7, 70.0, 69.0 and 67.4 dB (R8; the circuits have not changed since). The drawn core has an area figure of 30,865 um2. Over 30 mismatch samples on the merged netlist (run mm13_psrr, `signoff sim signoff/gruref.toml psrr --corner slow_cold,fast_hot --samples 30 --at range=0,1`) the supply rejection at fast_hot reads 58.44 to 111.2 dB (0.50 V) and 54.41 to 104.3 dB (0.80 V), two samples under the 55 dB margin (54.41, 54.87 dB) and all over the specification's 45 dB; at slow_cold 22 and 26 of the 30 samples ran (68.25 and 63.80 dB at least) and the others stalled in the power-up ramp or fell back on gmin stepping (signoff/pending, mismatch_13). The AC supply rejection in the 0.80 V range (run pac1, doc/psrr_ac.png) is 64.3, 60.0, 57.8 and 60.7 dB at 1 kHz, 34.3, 36.7, 33.5 and 37.2 dB at 100 kHz and 39.7, 41.5, 37.9 and 38.7 dB at 1 MHz at the four corners; mg2 gave the same figures at tt on the merged netlist.

The register stays powered in power-down. Its leakage (run RL1, `make register-leakage` on the routed netlist of the flow) is 40.5 nA from the kit's fast Liberty (1.32 V, -40 C), 108 nA from the slow Liberty (125 C), and from its transistor netlists 21.7 nA at tt and 1176 nA at fast_hot, where it is most of the whole IP's power-down current (datasheet, Power-down).

signoff/pending lists what is open: the trim bench's sweep in the 0.50 V range, the trim search's stalled sample, the rise of the box TC, the crossings and the 30-sample runs of the new circuits (with the supply rejection's two samples under its margin), the model's defaults, the two stalled samples of toggle_trimmed and the CI time.

## Use

| Command | What it does |
|---|---|
| `make` | regenerates the core netlist, draws and extracts the core, and runs every bench at tt with `signoff sim`, printing its figures |
| `make test` | runs the pytest suite and our own rule checks on the drawn core, then `signoff run` on every configuration in signoff/, all at once, printing each one's log when all have ended, then prints signoff/pending |
| `make layout` | draws the core into build/gds/gruref_core.gds (KLayout with the kit's PCells) |
| `make extracted` | extracts the drawn core with `signoff extract`, merges its parallel MOS fingers, drops its one-net dummies and sets `selft=0` on its npn13G2 instances for simulation |
| `make rules` | our own LU.b and wide-metal spacing checks on the drawn core |
| `make layout-png` | renders doc/gruref_core.png |
| `make review` | the design-review runs with no row (release threshold, offset gain) at the three corners, and the amplifier's own DC gain at tt |
| `make crossings` | every bench once at the crossings of process, passives, supply and temperature in review/crossings.toml, outside CI (`make -j7 -k crossings` takes about 20 minutes on 8 cores) |
| `make register-leakage` | after `make flow`, the routed register's leakage in power-down from the kit's Liberty corners and from its transistor netlists at the reference's four corners |
| `make units` | picks the core's unit counts again from the typical VBE(T) sweep, about a minute |
| `make model` | compiles model/gruref.va with OpenVAF into build/model/gruref.osdi |
| `make sweeps RUN=NAME` | runs the fitted model's dense temperature sweeps (1 C steps, five codes) and supply ramps (1 us to 1 ms) at every corner from the fits that the model bench of run NAME left in build/, into doc/sweeps.rst and doc/sweeps/model_tc.csv, with the ramp waveforms in build/sweeps/ |
| `make logic` | the trim register's reset test in Icarus and its d_cosim bench around the compiled model |
| `make flow` | the kit's stock OpenROAD flow on the trim register, into build/flow |
| `make trim-search RUN=NAME` | the production trim search on all 30 mismatch samples at tt, recorded in doc/trim_search.csv |
| `make toggle-trimmed` | the five RANGE edges of toggle_trimmed (codes 0 against 127, 0 against 63, and 64 against 63 across the major carry) over 30 mismatch samples at tt, outside CI (design review T7) |
| `make trim-steps RUN=NAME` | the largest step of every code in both ranges over 30 mismatch samples at tt, on the core alone, recorded in doc/trim_steps.csv |
| `make datasheet RUN=NAME` | writes doc/characteristics.rst, the datasheet's table of every row, from the values of a whole signoff run |
| `make plots RUN=NAME` | the datasheet's PNG plots from the run folders of one whole signoff run, the model's line from that run's model bench |

The three 30-sample targets (trim-search, trim-steps, toggle-trimmed) take every core unless `JOBS=N` is given. `make test` is what CI runs through `.ci/run`. Both `make` and `make test` install numpy, scipy, pytest and the klayout module when they are missing. The project needs ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the sign-off command `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. R1 to R4 ended in SIGNOFF PASS for both configurations; R5, the first run of the circuits of issue 13, was not green, R8 was green with gruref in SIGNOFF OPEN (signoff/pending), and R18 is named above. signoff/pending lists what is still open beside the rows.

## Simulation notes

- The loop also has a zero-current state, and an unseeded DC solve either fails at -20 C or lands in a wrong state. So dc, tc, psrr, loop, noise, psrr_ac, trim and the model bench's whole-circuit runs power the reference up once, in a 120 us transient with a 10 us supply ramp as in the startup bench (the model bench keeps its 1 us supply step), with the time step free up to 1 us (the model bench: 0.1 us), and write its last 5 us to an ASCII raw file. gruref/nodeset.py loads a copy of the deck with a `.nodeset` at every node of the last point except the drawn core's unnamed extracted nets and its resistor units' inner nodes, and every operating point is a DC solve in that copy at a reltol of 1e-6. With all of the core's 1,745 nodes seeded, each matrix load in a seeded solve took about 1 s (run sp1), against 11 ms in a transient step; the core's named nets (its ports, nq2 and the switch nodes sbot and tb0 to tb5) stay seeded, and without them two solves left Newton iteration (run sp2). dc reads VREF and the supply current at the seeded operating point, tc sweeps temperature from -20 to 85 C in 5 C steps from the power-up at -20 C, each point seeded with the one before, psrr solves at the supply of the power-up and then at 1.14 and 1.32 V, trim powers up at code 0 and sweeps the code to 127 (in the 0.50 V range that sweep leaves Newton iteration at code 1 or 2, signoff/pending), and the model bench sweeps temperature in 1 C steps from the corner temperature to each end. At the default reltol of 1e-4 the sweep stopped 20 uV short of the solution at 75 C.
- The drawn core's own bench (core) holds na and nb at one voltage, servoed by a behavioural source until both carry one current, and feeds the branch current into the string top, so one temperature sweep gives the string at the balance at every temperature. The servo also balances near 0 V on a few nA of leakage, so na, nb and nq2 are seeded.
- The transient benches (startup, toggle, toggle_trimmed, line_step, pd) let the time step grow to 0.5 us where the waveform allows (the model bench's power-down cycle 0.2 us, since 0.5 us stalled its wake at fast_hot in R11); the settling measures read a 0.1 us grid, and the supply and RANGE edges are breakpoints of their sources.
- After each run, `python3 -m gruref.measure` checks every DC point for the working state and fails the run otherwise: the start-up released (at most 0.2 V of VSG on its switch), G at least 0.2 V below VDD, the supply current within 10 % of the point before, and the first solve within 5 uV and 0.1 % of the transient. It also fails the run if any solve after the copy was loaded left Newton iteration for gmin stepping, source stepping or a transient, since those can end in a wrong state.
- ngspice's npn13G2 model (VBIC) keeps the capacitor conductances of the last transient step in its small-signal state, which is why `ac` and `noise` also run in the copy. VBIC also starts every junction at its critical voltage in the first iteration of a DC solve, and the core's 38 dummy npn13G2 (all terminals on VSS) then never converge at some temperatures (25 to 35 C and 50 to 85 C at typical). The copy marks every npn13G2 `off`, which only starts its junctions at zero bias, while the nodesets hold the working devices at the power-up state.
- `rshunt=1e12` is set for all runs, which gives the cold operating points a pivot at 1 pA per volt.
- The transients solve with ngspice's default Sparse 1.3. The benches of the operating point (dc, psrr, loop, tc, psrr_ac, noise, trim) and the model bench's two DC fits switch to KLU with `pivrel=0.5` in their control blocks, which solves the drawn core in half the time; noise goes back to Sparse 1.3 for its noise analysis, which ngspice does not run with KLU. With KLU the transients stalled ("timestep too small", reported in the first Q2 unit) at supply ramps and edges, in a different run for every pivot threshold tried, and Sparse 1.3 ran all nine of those runs through (runs rb, doc/failures.rst).
- `make extracted` merges the extraction's parallel MOS fingers into one instance with m = their count and drops dummies whose terminals are all on one net (layout/merge_fingers.py): 430 PSP instances of the trim switches become 28, and 118 rhigh and npn13G2 dummies go. This is exact at every corner, and in mismatch the kit scales a MOS instance's spread by 1/sqrt(m); the npn13G2 arrays stay one instance per emitter, since the kit draws their area factor per instance. Every draw after the first merged device moved, so mismatch samples are other parts than before R10.
- npn13G2 runs with `selft=0`. At microamperes its self-heating is far below a millikelvin, and the thermal node stalls the solver at zero current. The extraction carries only nx, so `make extracted` puts `selft=0` back on every extracted instance (layout/no_self_heating.py), and the configurations simulate that netlist through their `extracted` key. Without it the dummy transistors at zero power gave NaN in the thermal limiting and the loop bench lost its operating point at the hot crossings.
- The extraction leaves 407 floating metal pieces, so the core configuration sets `rshunt=1e12` as well. These shunts move the string by about 30 ppm and its box TC by 0.4 ppm/C.
- The loop bench prints the DC loop gain two ways. dc_gain_db breaks the loop at g only, and vcas follows the amplifier output through the amplifier's own bias branch, so a second loop through the cascodes stays closed and sets the reading (34 to 43 dB at the corners). dc_gain_quiet_db holds the mirror's vcas quiet for AC through 1 GH and 1 F in the bench's open copy, which opens that path, and reads the amplifier's own gain times the core's factor (82.0 dB at tt, run F1R in doc/design_review.rst). The amplifier alone gives 74.5 dB at tt (`make review`, amp_gain bench).
- The npn13G2 model is fitted for VBE from 0.65 to 0.96 V. Q1 and Q2 run at 0.51 to 0.67 V over the corners, below that range.

## Repository

| Folder | Contents |
|---|---|
| ip/ | the five leaf cells and the top level, one subcircuit a file. gruref_core.sp is typed out by make_core.py from units.txt, which pick_units.py writes |
| benches/ | one ngspice deck a bench, the shared harness (supply impedance, RANGE inverters, VREF load), a bench-only copy of the top level with the amplifier output brought out, and the core's own benches (core, switches) |
| layout/ | the core's klayout.db script, its picture, the extraction filter and our own rule checks |
| gruref/ | the Python measurements run after the benches (box-method TC, settling), the model's fit and bench, the logic and flow benches' runners and the datasheet plots |
| model/ | the Verilog-A model of the whole reference (OpenVAF) |
| rtl/ | the trim register (SystemVerilog), its Icarus reset test and the d_cosim bench around the model |
| flow/ | the stock OpenROAD flow's configuration for the trim register, and its run script |
| signoff/ | the locked limits, the configurations of the whole reference and of the drawn core, and the pending list |
| review/ | the crossings configuration, which CI does not run |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its table and plots, the model description and its sweeps, the trim search record, the design review table, the design failure notes and the picture of the drawn core |
