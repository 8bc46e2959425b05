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

The figures below come from run R1, the `.ci/run` on a clean clone of commit 4e1e233 with an empty HOME on 2026-12-26 (the shared folder lay beside the clone, and CI reads nothing from it). It took 27 min 22 s on 8 cores. The pytest suite passed 313 tests and our own rule checks passed. `signoff run signoff/gruref.toml` ended SIGNOFF PASS: the lock passed, 27 of 27 spec items passed (spec stage 923.9 s) and the planted faults were caught 4 of 4 (faults stage 469.3 s). `signoff run signoff/gruref_core.toml` ended SIGNOFF PASS: DRC clean (10.3 s), LVS match (4.0 s), extraction (4.0 s), core_tc met (spec stage 190.7 s) and the layout fault caught (6.1 s). Run R2, the same `.ci/run` on a clean clone of commit c84ef48, which runs both configurations at once and the trim search rows on 4 of the 30 samples instead of 8, took 26 min 8 s and ended in SIGNOFF PASS for both configurations, with every figure equal to R1's apart from the four samples left out. The commits after c84ef48 change only documents, plots and the pending list. Run R3, the same `.ci/run` on a clean clone of da19760 (these documents), took 27 min 58 s and ended in SIGNOFF PASS for both configurations, with every figure equal to R2's. Run R4, the same on a clean clone of fbfbc07 (one working-state check shared by tc, the psrr-type benches and the model bench), took 29 min 32 s (gruref spec 1221 s, faults 500 s, core spec 499 s), ended in SIGNOFF PASS for both, and gave every figure of R2 again. The run times of R2 to R4 vary by 3.5 minutes with the same work.

In every row of the whole reference the core is the extracted layout, and the amplifier, output, start-up and trim cells are schematics with estimated wire loads. core_tc is the extracted core alone. Each row is held at tt, slow_cold (ss, wcs, 1.14 V, -20 C), fast_hot (ff, bcs, 1.32 V, 85 C) and ff_wcs_cold (ff MOS with wcs passives, 1.32 V, -20 C) unless the specification names fewer corners. Two figures are given as 0.50 V range / 0.80 V range.

| Row | tt | slow_cold | fast_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|
| vref_typ, vref_corners (untrimmed error, %) | -0.237 / -0.277 | -0.042 / -0.052 | -0.047 / -0.215 | +0.013 / -0.152 | within 1 % at tt, 3 % elsewhere |
| supply_current (uA) | 8.27 | | | | at most 13 |
| mismatch (sigma/mean, 30 samples, 0.50 V) | 1.36 % | | | | at most 2.0 % |
| tc (box, -20 to 85 C, ppm/C) | 2.64 / 4.27 | 4.41 / 3.65 | 4.24 / 2.76 | 9.98 / 2.04 | at most 60 |
| tc_typ (stretch, ppm/C) | 4.27 | | | | at most 30 |
| psrr (1.14 to 1.32 V, dB) | 60.4 / 58.6 | 64.0 / 60.3 | 51.5 / 51.0 | 54.3 / 55.8 | at least 45 |
| phase_margin (deg) | 72.4 / 71.6 | 76.0 / 74.8 | 64.8 / 64.3 | 61.7 / 60.1 | at least 50 |
| startup (10 us ramp, us) | 22.7 / 27.0 | 27.7 / 34.3 | 18.2 / 20.7 | 21.8 / 29.0 | at most 100 |
| range_toggle (slower edge, us) | 10.4 | 15.6 | 6.3 | 15.6 | at most 50 |
| range_toggle_trimmed (own row, slowest of five edges, codes apart, us) | 13.0 | 19.5 | 7.8 | 19.3 | at most 50 |
| noise (stretch, 10 Hz to 100 kHz, 0.80 V, from .noise) | 306.3 uVrms | | | | at most 300, missed |
| core_tc (extracted core alone, ppm/C) | 5.22 / 5.37 | 2.33 / 2.14 | 1.43 / 1.51 | 1.85 / 1.85 | at most 60 |
| model_agreement (mV) | 0.099 | 0.124 | 0.375 | 0.610 | at most 2 |
| logic_bench (failures) | 0 | | | | 0 |
| flow_setup, flow_hold (worst slack, ns) | 43.76, 0.133 | | | | at least 0 |
| flow_route (violations) | 0 | | | | 0 |

The trim rows are our own and are judged at tt. In R1 the trim bench gave, in the 0.50 V and 0.80 V ranges, -13.31 / -8.31 % at code 0 and +13.10 / +8.16 % at code 127 against code 64, a largest step of 0.213 / 0.133 % (rows at most 0.231 and 0.143), a major carry of 0.968 / 0.968 steps, VREF rising over all 128 codes, and 60.003 / 96.002 units at code 64. The trim search on R1's 8 mismatch samples trimmed to at most 0.100 % and 0.063 % (rows 0.21 and 0.13 %) and settled within 0.0006 step, and CI now runs the first 4 of them. `make trim-search` on all 30 samples (run TR1, doc/trim_search.csv) trimmed every sample, to at most 0.106 % and 0.064 %, and `make trim-steps` (run TS1, doc/trim_steps.csv) gives the largest step of every code over 30 samples, 0.434 % and 0.272 % at the major carry. The model also follows the transistors' startup run: its supply ramp settles 1.3 to 2.6 us earlier and ends within 0.15 mV.

The planted faults were caught in R1 as follows: trim_reset_zero (register reset to code 0) by logic_bench, range_swapped by vref_typ, startup_open by startup, startup_leak by model_agreement, and the moved core unit by LVS.

The benches print more beside their rows in R1. The loop bench's DC loop gain, broken at g only, is 38.8 dB at tt, 39.6 dB at slow_cold, 34.1 dB at fast_hot and 43.1 dB at ff_wcs_cold, and with the mirror's vcas held quiet 82.0, 81.1, 82.3 and 76.6 dB (see the simulation notes). The M3 to M1 current ratio moves by 0.010 to 0.012 % over the supply step at tt, 0.006 % at slow_cold, 0.042 to 0.046 % at fast_hot and 0.019 to 0.024 % at ff_wcs_cold. On a RANGE edge with both codes at 64 G moves by at most 4.5 mV, and the start-up's injection switch sees at most 0.041 V of VSG (it conducts above about 0.2 V). VBE1 at the working point is 0.599 V at tt, 0.670 V in the cold and 0.513 V at fast_hot. Every operating point, tc point and trim code is a DC solve seeded with one power-up transient and checked for the working state (simulation notes).

The drawn core is 158 x 202 um (31,950 um2, signoff's area figure). Our own rule checks on it (`make rules`, also in R1) find a worst LU.b distance of 11.4 um against 20 um, over 117 N+ areas, and a worst wide-metal space of 0.25 um against 0.22 um (Metal1). Runs outside CI, at nine crossings of process, passives, supply and temperature, with 30 mismatch samples at slow_cold and fast_hot, and the RANGE change of a trimmed part over 30 samples, are recorded in doc/design_review.rst.

### CI time

| Stage, from build/signoff/*/report.json | R1 (s) | R2 (s) |
|---|---|---|
| gruref spec (27 items) | 923.9 | 1029.5 |
| gruref faults (4) | 469.3 | 487.1 |
| gruref_core drc, lvs, pex | 10.3, 4.0, 4.0 | 17.1, 4.7, 4.7 |
| gruref_core spec (core_tc) | 190.7 | 405.7 |
| gruref_core faults (1) | 6.1 | 10.0 |
| whole `.ci/run`, with the build, pytest and rule checks | 1642 (27 min 22 s) | 1568 (26 min 8 s) |

In R2 the core's configuration ran beside the whole reference's, so its stages overlap the others and took longer. CI is above the 20-minute aim, because the run is bound by the cores: the startup bench (8 runs of 110 to 130 s), the model bench at every corner (about 270 s with two threads each), run again in the startup_leak fault, 30 mismatch samples of the dc bench and the toggle transients fill the 8 cores for the whole spec stage. The steps taken and what is left are in signoff/pending and doc/failures.rst.

signoff/pending lists what is open: the noise stretch row, two of 30 mismatch samples of toggle_trimmed in which ngspice stalls at the instant the trim muxes flip, and the CI time.

## Use

| Command | What it does |
|---|---|
| `make` | regenerates the core netlist, draws and extracts the core, and runs every bench at tt with `signoff sim`, printing its figures |
| `make test` | runs the pytest suite and our own rule checks on the drawn core, then `signoff run` on every configuration in signoff/, all at once, printing each one's log when all have ended, then prints signoff/pending |
| `make layout` | draws the core into build/gds/gruref_core.gds (KLayout with the kit's PCells) |
| `make extracted` | extracts the drawn core with `signoff extract` and sets `selft=0` on its npn13G2 instances for simulation |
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

The three 30-sample targets (trim-search, trim-steps, toggle-trimmed) take every core unless `JOBS=N` is given. `make test` is what CI runs through `.ci/run`. Both `make` and `make test` install numpy, scipy, pytest and the klayout module when they are missing. The project needs ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the sign-off command `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. In R1 both configurations ended in SIGNOFF PASS. signoff/pending lists what is still open beside the rows.

## Simulation notes

- The loop also has a zero-current state, and an unseeded DC solve either fails at -20 C or lands in a wrong state. So tc, psrr, loop, noise, trim and the model bench's whole-circuit runs power the reference up once, in a 120 us transient with a 10 us supply ramp as in the startup bench (the model bench keeps its 1 us supply step), and write its last points to an ASCII raw file. gruref/nodeset.py loads a copy of the deck with a `.nodeset` at every node of the last point, and every operating point is a DC solve in that copy at a reltol of 1e-6. tc sweeps temperature from -20 to 85 C in 5 C steps from the power-up at -20 C, each point seeded with the one before, psrr solves at the supply of the power-up and then at 1.14 and 1.32 V, trim powers up at code 0 and sweeps the code to 127, and the model bench sweeps temperature in 1 C steps from the corner temperature to each end. At the default reltol of 1e-4 the sweep stopped 20 uV short of the solution at 75 C.
- After each run, `python3 -m gruref.measure` checks every DC point for the working state and fails the run otherwise: the start-up released (at most 0.2 V of VSG on its switch), G at least 0.2 V below VDD, the supply current within 10 % of the point before, and the first solve within 5 uV and 0.1 % of the transient. It also fails the run if any solve after the copy was loaded left Newton iteration for gmin stepping, source stepping or a transient, since those can end in a wrong state.
- ngspice's npn13G2 model (VBIC) keeps the capacitor conductances of the last transient step in its small-signal state, which is why `ac` and `noise` also run in the copy. VBIC also starts every junction at its critical voltage in the first iteration of a DC solve, and the core's 38 dummy npn13G2 (all terminals on VSS) then never converge at some temperatures (25 to 35 C and 50 to 85 C at typical). The copy marks every npn13G2 `off`, which only starts its junctions at zero bias, while the nodesets hold the working devices at the power-up state.
- `rshunt=1e12` is set for all runs, which gives the cold operating points a pivot at 1 pA per volt.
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
