# gruref

gruref is a dual-range, microwatt bandgap voltage reference, a hard IP block on IHP SG13G2 for the analog domain of an optical-link transceiver. It gives 0.50 V or 0.80 V, selected by the RANGE pin, into the high-impedance inputs of the LDO error amplifiers and the bias generator, from a 1.14 to 1.32 V supply over -20 to 85 C.

It is a current-mode bandgap. VBE of Q1 (8 npn13G2) is turned into a current in R1a, and the PTAT difference (kT/q) ln 8 between Q1 and Q2 (64 npn13G2) into a current in R0. An error amplifier holds the two core nodes equal, a cascoded PMOS mirror returns the summed current through a tapped rhigh string, and a transmission gate puts the 0.50 V tap or the 0.80 V top of the string on VREF. A start-up circuit injects current into the core until the loop current passes its release threshold. Six trim sections (1/4 to 8 units) sit at the foot of the string, each shorted by a thick-oxide NMOS switch. Until the trim cells and register exist the switch gates are tied at the middle code (code 32, only b5 in), which is the untrimmed state that every row is judged in.

The core (Q1, Q2, every rhigh unit and the six switches) is drawn by layout/gruref_core.py and is simulated as extracted in every bench. The other blocks are still schematics with estimated wire loads.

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
                              trim sections b0..b5, each shorted by a
                              thick-oxide NMOS (gates sw0..sw5, tied at code 32)
                             VSS
   error amplifier: inputs na and nb, output G, cascode bias vcas
   RANGE -- inverter -- gates of both TGs
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.14 to 1.32 V |
| VSS | ground | also the substrate |
| RANGE | input | CMOS level of VDD, low selects 0.50 V and high selects 0.80 V |
| VREF | output | 0.50 or 0.80 V into high-impedance gates and 5 pF |

## Results

Every figure below is from the transistor schematic with estimated wire loads, none from a drawn layout or a model. They were made by run S1, the `signoff run signoff/gruref.toml` that `.ci/run` made on a clean clone of commit 04bd713 on 2026-12-25 (SIGNOFF OPEN, 2 faults caught). The same `.ci/run` on a clean clone of commit 427dc19, whose circuits and benches differ from 04bd713 only in comments and one tc deck setting that had no effect, gave every figure to the last printed digit. Each row is held at tt, slow_cold (ss, wcs, 1.14 V, -20 C) and fast_hot (ff, bcs, 1.32 V, 85 C) unless the specification names fewer corners.

| Row | tt figure | Worst over corners | Limit | Source | Run |
|---|---|---|---|---|---|
| vref_typ (VREF error, untrimmed) | -0.235 % (0.50 V), -0.271 % (0.80 V) | tt only | within 1 % | schematic | S1 |
| vref_corners | as above | -0.271 % at tt | within 3 % | schematic | S1 |
| supply_current | 8.53 uA | tt only | at most 13 uA | schematic | S1 |
| mismatch (sigma/mean, 30 samples, 0.50 V) | 1.41 % | tt only | at most 2.0 % | schematic | S1 |
| tc (box method, -20 to 85 C) | 2.60 ppm/C (0.50 V), 4.11 ppm/C (0.80 V) | 4.48 ppm/C at slow_cold | at most 60 ppm/C | schematic | S1 |
| tc_typ (stretch) | 4.11 ppm/C | tt only | at most 30 ppm/C | schematic | S1 |
| psrr (1.14 to 1.32 V) | 59.3 dB (0.50 V), 57.5 dB (0.80 V) | 50.5 dB at fast_hot | at least 45 dB | schematic | S1 |
| phase_margin | 69.9 deg (0.50 V), 75.8 deg (0.80 V) | 60.6 deg at fast_hot | at least 50 deg | schematic | S1 |
| startup (10 us ramp, pair skewed by 0 and +-2.4 mV) | 20.2 us (0.50 V), 25.2 us (0.80 V) | 32.5 us at slow_cold | at most 100 us | schematic | S1 |
| range_toggle (slower edge) | 9.98 us | 15.1 us at slow_cold | at most 50 us | schematic | S1 |
| noise (stretch, 10 Hz to 100 kHz, 0.80 V) | 327 uVrms | tt only | at most 300 uVrms | schematic, from .noise | S1 |
| model_agreement | not built | | at most 2 mV | | |

The noise stretch row is missed and model_agreement has no figure yet. Both stand in signoff/pending with every part that is not built.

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

`make test` is what CI runs through `.ci/run`. Both `make` and `make test` install numpy, scipy, pytest and the klayout module when they are missing. The project needs ngspice, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the sign-off command `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the rows and parts in signoff/pending are still open.

## Simulation notes

- Every bench that needs an operating point (tc, psrr, loop, noise) takes it from a 100 us power-up transient (`optran`), because the loop also has a zero-current state and plain Newton, gmin and source stepping either fail at -20 C or land in a wrong state. signoff notes this for each such bench. The tc bench checks the supply current at every temperature, and the psrr result was checked against longer and finer transients (the same step to 10 nV).
- `rshunt=1e12` is set for all runs, which gives the cold operating points a pivot at 1 pA per volt.
- npn13G2 runs with `selft=0`. At microamperes its self-heating is far below a millikelvin, and the thermal node stalls the solver at zero current. The extraction carries only nx, so `make extracted` puts `selft=0` back on every extracted instance (layout/no_self_heating.py), and the configurations simulate that netlist through their `extracted` key. Without it the dummy transistors at zero power gave NaN in the thermal limiting and the loop bench lost its operating point at the hot crossings.
- The extraction leaves 407 floating metal pieces, so the core configuration sets `rshunt=1e12` as well. These shunts move the string by about 30 ppm and its box TC by 0.4 ppm/C.
- The npn13G2 model is fitted for VBE from 0.65 to 0.96 V. Q1 and Q2 run at 0.51 to 0.67 V over the corners, below that range.

## Repository

| Folder | Contents |
|---|---|
| ip/ | the four leaf cells and the top level, one subcircuit a file. gruref_core.sp is typed out by make_core.py from units.txt, which pick_units.py writes |
| benches/ | one ngspice deck a bench, the shared harness (supply impedance, RANGE inverters, VREF load), a bench-only copy of the top level with the amplifier output brought out, and the core's own benches (core, switches) |
| layout/ | the core's klayout.db script, its picture, the extraction filter and our own rule checks |
| gruref/ | the Python measurements run after the benches (box-method TC, settling) |
| signoff/ | the locked limits, the configurations of the whole reference and of the drawn core, and the pending list |
| review/ | the crossings configuration, which CI does not run |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review table, the design failure notes and the picture of the drawn core |
