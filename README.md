# gruref

gruref is a dual-range, microwatt bandgap voltage reference, a hard IP block on IHP SG13G2 for the analog domain of an optical-link transceiver. It gives 0.50 V or 0.80 V, selected by the RANGE pin, into the high-impedance inputs of the LDO error amplifiers and the bias generator, from a 1.14 to 1.32 V supply over -20 to 85 C.

It is a current-mode bandgap. VBE of Q1 (8 npn13G2) is turned into a current in R1a, and the PTAT difference (kT/q) ln 8 between Q1 and Q2 (64 npn13G2) into a current in R0. An error amplifier holds the two core nodes equal, a cascoded PMOS mirror returns the summed current through a tapped rhigh string, and a transmission gate puts the 0.50 V tap or the 0.80 V top of the string on VREF. A start-up circuit injects current into the core until the loop current passes its release threshold. Seven trim sections (1/8 to 8 units, built from section units of four times the string unit's area) sit at the foot of the string, each shorted by a thick-oxide NMOS switch. The trim cell (a kit mux and inverter for each section, the mux select slowed to about 50 ns and the cell decoupled by 5 pF) puts the 7-bit code of the present range on the switch gates, and a synthesised 14-bit register beside the block holds both codes. Its reset gives the middle code (code 64, only b6 in), which is the untrimmed state that every row is judged in, so the analog benches drive both codes at 64 through kit tie cells.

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
                              trim sections b0..b6, each shorted by a
                              thick-oxide NMOS (gates sw0..sw6 from the trim cell)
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
| VREF | output | 0.50 or 0.80 V into high-impedance gates and 5 pF |
| TRIM_CLK, TRIM_DATA, TRIM_LOAD | input | serial load of the two trim codes into the trim register, at most 10 MHz |
| RESET_N | input | low sets both codes to 64, the untrimmed state. The host holds it low until VDD is valid |

## Results

The figures below come from run S7, the `.ci/run` on a clean clone of commit c763fd9 with an empty HOME on 2026-12-25 (the shared folder lay beside the clone, and CI reads nothing from it). It took 41 min 59 s on 8 cores, above the 30-minute aim. The pytest suite passed 254 tests and our own rule checks passed. `signoff run signoff/gruref.toml` ended SIGNOFF OPEN: the lock passed, the planted faults were caught 4 of 4, and 25 of 26 spec items passed (spec stage 1569 s). The open item is the own row trim_residual_050, which is in signoff/pending. `signoff run signoff/gruref_core.toml` ended SIGNOFF PASS (DRC clean, LVS match, core_tc met, layout fault caught). So the whole reference is not signed off. Run S8, the same `.ci/run` on a clean clone of commit 9478677 (S7's circuits and benches, with documentation and plot changes after it), gave every spec and core figure exactly as S7, the same verdicts and the same fault catches, in 36 min 51 s (spec stage 1552 s).

In every row of the whole reference the core is the extracted layout, and the amplifier, output, start-up and trim cells are schematics with estimated wire loads. core_tc is the extracted core alone. Each row is held at tt, slow_cold (ss, wcs, 1.14 V, -20 C), fast_hot (ff, bcs, 1.32 V, 85 C) and ff_wcs_cold (ff MOS with wcs passives, 1.32 V, -20 C) unless the specification names fewer corners. Two figures are given as 0.50 V range / 0.80 V range.

| Row | tt | slow_cold | fast_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|
| vref_typ, vref_corners (untrimmed error, %) | -0.233 / -0.274 | -0.038 / -0.049 | -0.041 / -0.211 | +0.015 / -0.151 | within 1 % at tt, 3 % elsewhere |
| supply_current (uA) | 8.27 | | | | at most 13 |
| mismatch (sigma/mean, 30 samples, 0.50 V) | 1.31 % | | | | at most 2.0 % |
| tc (box, -20 to 85 C, ppm/C) | 2.42 / 4.11 | 4.71 / 3.82 | 4.52 / 2.64 | 10.15 / 1.98 | at most 60 |
| tc_typ (stretch, ppm/C) | 4.11 | | | | at most 30 |
| psrr (1.14 to 1.32 V, dB) | 60.8 / 59.0 | 64.6 / 60.7 | 51.6 / 51.2 | 54.3 / 55.9 | at least 45 |
| phase_margin (deg) | 72.4 / 71.7 | 76.0 / 74.9 | 64.8 / 64.3 | 61.4 / 59.9 | at least 50 |
| startup (10 us ramp, us) | 22.1 / 26.7 | 27.0 / 34.0 | 17.7 / 20.5 | 22.2 / 29.1 | at most 100 |
| range_toggle (slower edge, us) | 10.2 | 15.4 | 6.2 | 15.3 | at most 50 |
| noise (stretch, 10 Hz to 100 kHz, 0.80 V, from .noise) | 307.8 uVrms | | | | at most 300, missed |
| core_tc (extracted core alone, ppm/C) | 4.93 / 5.21 | 2.61 / 2.32 | 1.24 / 1.42 | 2.02 / 1.94 | at most 60 |
| model_agreement (mV) | 0.106 | 0.125 | 0.385 | 0.622 | at most 2 |
| logic_bench (failures) | 0 | | | | 0 |
| flow_setup, flow_hold (worst slack, ns) | 43.50, 0.137 | | | | at least 0 |
| flow_route (violations) | 0 | | | | 0 |

The trim rows are our own and are judged at tt. In S7 the trim bench gave, in the 0.50 V and 0.80 V ranges, -13.31 / -8.31 % at code 0 and +12.88 / +8.03 % at code 63 against code 32, a largest step of 0.424 / 0.265 %, a major carry of 0.996 / 0.996 steps, VREF rising over all 64 codes, and 60.006 / 96.005 units at code 32. The trim search on CI's 4 mismatch samples trimmed to at most 0.281 % (sample 3, open) and 0.119 %, and settled within 0.0001 step. `make trim-search` on all 30 samples (run P5, doc/trim_search.csv) trimmed 29 of 30 in each range to within half a step, the worst being 0.281 % and 0.168 % (signoff/pending). The model also follows the transistors' startup run: its supply ramp settles 1.2 to 2.7 us earlier and ends within 0.16 mV.

The planted faults were caught in S7 as follows: trim_reset_zero (register reset to code 0) by logic_bench with 22 failures, range_swapped by vref_typ at +59.6 %, startup_open by startup at the whole 200 us run, startup_leak by model_agreement at 8.09 mV (ff_wcs_cold), and the moved core unit by LVS.

The benches print more beside their rows in S7. The DC loop gain read by the loop bench is 38.8 dB at tt, 39.6 dB at slow_cold, 34.1 dB at fast_hot and 43.1 dB at ff_wcs_cold (see the simulation notes). The M3 to M1 current ratio moves by 0.010 to 0.012 % over the supply step at tt, 0.006 % at slow_cold, 0.042 to 0.046 % at fast_hot and 0.019 to 0.024 % at ff_wcs_cold. On a RANGE edge G moves by at most 4.0 mV and the start-up's injection switch sees at most 0.040 V of VSG (it conducts above about 0.2 V). VBE1 at the working point is 0.599 V at tt, 0.670 V in the cold and 0.513 V at fast_hot. The tc points, the supply rejection, the phase margin and the noise come from DC solves seeded with one power-up transient, and the phase margin and the noise run in a fresh copy of the circuit, because ngspice's npn13G2 model keeps the last transient step's capacitor conductances in its small-signal state (L3 in doc/design_review.rst). Runs S3 and S5 read 4 to 12 deg more margin and 321.6 and 342.9 uVrms that way.

The drawn core is 151 x 158 um (24,000 um2, signoff's area figure). Our own rule checks on it (`make rules`, also in S7) find a worst LU.b distance of 6.85 um against 20 um, over 116 N+ areas, and a worst wide-metal space of 0.25 um against 0.22 um (Metal1). Runs outside CI, at nine crossings of process, passives, supply and temperature and with 30 mismatch samples at slow_cold and fast_hot, are recorded in doc/design_review.rst.

signoff/pending lists what is open: the trim residual beside the major carry (in both ranges, the 0.50 V one failing on a CI sample), a RANGE change between unequal codes, which stalls ngspice in most mismatch samples, the noise stretch row, and the CI time.

## Use

| Command | What it does |
|---|---|
| `make` | regenerates the core netlist, draws and extracts the core, and runs every bench at tt with `signoff sim`, printing its figures |
| `make test` | runs the pytest suite and our own rule checks on the drawn core, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the core into build/gds/gruref_core.gds (KLayout with the kit's PCells) |
| `make extracted` | extracts the drawn core with `signoff extract` and sets `selft=0` on its npn13G2 instances for simulation |
| `make rules` | our own LU.b and wide-metal spacing checks on the drawn core |
| `make layout-png` | renders doc/gruref_core.png |
| `make review` | the design-review runs with no row (release threshold, offset gain) at the three corners, and the amplifier's own DC gain at tt |
| `make crossings` | every bench once at the crossings of process, passives, supply and temperature in review/crossings.toml, outside CI (`make -j7 -k crossings` takes about 20 minutes on 8 cores) |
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

The three 30-sample targets (trim-search, trim-steps, toggle-trimmed) take every core unless `JOBS=N` is given. `make test` is what CI runs through `.ci/run`. Both `make` and `make test` install numpy, scipy, pytest and the klayout module when they are missing. The project needs ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the sign-off command `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the whole reference ends in SIGNOFF OPEN, because the rows in signoff/pending are still open, and the drawn core's own configuration ends in SIGNOFF PASS.

## Simulation notes

- The loop also has a zero-current state, and an unseeded DC solve either fails at -20 C or lands in a wrong state. So tc, psrr, loop and noise power the reference up once, in a 120 us transient with a 10 us supply ramp as in the startup bench, and write its last points to an ASCII raw file. gruref/nodeset.py loads a copy of the deck with a `.nodeset` at every node of the last point, and every operating point is a DC solve in that copy at a reltol of 1e-6. tc sweeps temperature from -20 to 85 C in 5 C steps from the power-up at -20 C, each point seeded with the one before, and psrr solves at the supply of the power-up and then at 1.14 and 1.32 V. At the default reltol of 1e-4 the sweep stopped 20 uV short of the solution at 75 C.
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
