gruref datasheet
================

gruref is a dual-range bandgap voltage reference for the analog domain of an optical-link transceiver, delivered as a hard IP block on IHP SG13G2. It gives 0.50 V or 0.80 V, selected by the RANGE pin, into the high-impedance inputs of the LDO error amplifiers and the bias generator. It runs from 1.14 to 1.32 V over -20 to 85 C and draws about 10 uA at typical. With PD high the analog block draws a few nA, and the trim register beside it keeps the codes (see Power-down).

It is a current-mode bandgap. VBE of Q1 (8 npn13G2) drives a current through R1a, and the PTAT difference (kT/q) ln 8 between Q1 and Q2 (64 npn13G2) drives a current through R0. An error amplifier holds the two core nodes equal, and a cascoded PMOS mirror returns the summed current through a tapped rhigh string. A transmission gate puts the 0.50 V tap or the 0.80 V top of the string on VREF. Because the output is a current times a resistor ratio, it is not tied to the 1.2 V bandgap voltage and fits under the 1.14 V supply.

Seven trim sections at the foot of the string scale both outputs. A volatile register holds one 7-bit code for each range, and RANGE picks the code of the present range.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.14 to 1.32 V, fed through the package and LDO impedance
   * - VSS
     - ground
     - also the substrate
   * - RANGE
     - input
     - CMOS level of VDD. Low selects 0.50 V and high selects 0.80 V
   * - PD
     - input
     - CMOS level of VDD. High powers the reference down and pulls VREF to VSS, low runs it
   * - VREF
     - output
     - 0.50 or 0.80 V into high-impedance gates and up to 5 pF, 0 V in power-down
   * - TRIM_CLK
     - input
     - serial clock of the trim register, at most 10 MHz, held low when idle
   * - TRIM_DATA
     - input
     - serial trim data, sampled on the rising edge of TRIM_CLK
   * - TRIM_LOAD
     - input
     - copies the shift register into the holding register that drives the trim
   * - RESET_N
     - input
     - low sets both codes to 64, the untrimmed state. Hold it low until VDD is valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.14
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Load capacitance on VREF
     -
     - 5
     - 5
     - pF
   * - Load current from VREF
     -
     - 0
     - gate leakage of one 10 by 1 um sg13_lv_nmos
     -
   * - Supply source impedance
     -
     - 10 ohm and 1 nH
     -
     -
   * - TRIM_CLK frequency
     -
     -
     - 10
     - MHz

Electrical characteristics
--------------------------

Every analog row is judged untrimmed, at code 64, with 5 pF and the gate of one 10 by 1 um sg13_lv_nmos on VREF, in both ranges unless its text names one, and at the corners in its Where column. Every corner means tt, slow_cold (ss MOS, wcs passives, 1.14 V, -20 C), fast_hot (ff MOS, bcs passives, 1.32 V, 85 C) and ff_wcs_cold (ff MOS, wcs passives, 1.32 V, -20 C). The measured column gives the least and greatest figure over those runs.

The table below was generated from run R1, on the circuits before power-down and the noise and supply-rejection margins were added. The present circuits' figures from run R18 are in the README, and the table is regenerated with ``make datasheet`` from the next complete run.

.. include:: characteristics.rst

The tc points, 22 from -20 to 85 C, come from one power-up transient at -20 C and a DC sweep of temperature seeded with its state, each point checked for the working state. The supply rejection, the phase margin and the noise are taken from DC solves seeded in the same way (see Simulated operating point below).

Trim
----

The sections b0 to b6 sit in series below the string and weigh 1/8, 1/4, 1/2, 1, 2, 4 and 8 rhigh units. Each is built from section units of four times the string unit's area at the same resistance (two in series by two in parallel), common-centroid among themselves, so the steps match better than single units would. A set bit puts its section in, and a clear bit closes the thick-oxide NMOS switch across it. A section at the foot adds the same voltage to both outputs, which is a smaller share of the 0.80 V output, so each range has its own code and the trim cell picks the code of the present range with RANGE (a kit mux and inverter for each section). VREF rises with the code. Code 64 puts only b6 in and gives the string its nominal 96 units (0.80 V) and 60 units (0.50 V), so it is the untrimmed state in which every row of the table above is judged.

.. list-table::
   :header-rows: 1

   * - Range
     - Units at code 64
     - Code 0 and 127, against code 64
     - Step
     - Major carry (code 63 to 64)
   * - 0.50 V
     - 60.003
     - -13.31 % and +13.10 %
     - 0.201 to 0.213 %
     - 0.968 steps
   * - 0.80 V
     - 96.002
     - -8.31 % and +8.16 %
     - 0.126 to 0.133 %
     - 0.968 steps

These figures come from the trim bench at tt on the extracted core (R1), which powers the reference up at code 0 and solves every code from 0 to 127 in turn (figure ``vref_trim.png``). VREF rises over every code in both ranges. The units at code 64 are VREF at code 64 over the unit current, against the 60 and 96 of the string. The six switches closed at code 64 add at most 0.0112 unit at the worst crossing (ss MOS with bcs passives, 85 C, 1.14 V) and change by at most 0.0038 unit over the supply range there, and the leakage of the open switches moves VREF by at most 0.059 mV at fast_hot and 0.097 mV with ff MOS and wcs passives at 85 C (W2).

Under mismatch the steps spread most at the major carry, where b6 meets b0 to b5. Over 30 samples at tt (TS1, doc/trim_steps.csv) the carry's spread is 0.4 step, and the largest step of any sample was 0.434 % (0.50 V) and 0.272 % (0.80 V) there, and 0.323 % and 0.201 % at every other code.

Trim register
~~~~~~~~~~~~~

The register is synthesised logic beside the analog block. It has a 14-bit shift register and a 14-bit holding register that drives the codes.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bits of the serial word
     - Meaning
   * - 13 to 7 (sent first)
     - code080, MSB first, used while RANGE is high
   * - 6 to 0 (sent last)
     - code050, MSB first, used while RANGE is low

TRIM_DATA is sampled on each rising edge of TRIM_CLK while TRIM_LOAD is low. With TRIM_LOAD high, the next rising edge of TRIM_CLK copies the shift register into the holding register and does not shift. The codes change only on that edge or on reset, so shifting a new word does not disturb VREF. RESET_N is asynchronous and sets both registers to code 64.

For example, code080 = 70 and code050 = 58 are sent as the word 1000110 0111010, left bit first, followed by the edge with TRIM_LOAD high.

Production test
~~~~~~~~~~~~~~~

The register is volatile, and the kit has no fuse or one-time-programmable cell, so the codes live in the host's non-volatile store. At 27 C and 1.2 V the tester holds RANGE low, searches code050 for the VREF nearest 0.500 V, then holds RANGE high and searches code080 for the VREF nearest 0.800 V, and writes both codes to the host's store. VREF rises with the code, so a binary search from code 64 converges in seven trials, after which the tester keeps the nearer of the found code and the next one up.

The trim-search bench runs this search on the transistors of fixed-seed mismatch samples at tt, each range in its own power-up with RANGE held. Over 30 samples (TR1, doc/trim_search.csv) the untrimmed error spread from -3.42 to +2.26 % (0.50 V) and -3.51 to +1.96 % (0.80 V), the codes found were 53 to 81 and 49 to 92, and the trimmed error was at most 0.106 % and 0.064 %, against half a nominal step with room for the steps' spread (0.21 % and 0.13 %).

Power-down
----------

PD high switches every branch of the analog block off. G is pulled to VDD, so the mirror and the start-up's sense carry nothing, the amplifier's bias mirror is opened by a thick-oxide footer, the start-up's weak bias, comparator, floor bias and injection are off, and the trim cell and the RANGE inverter lose their supply through thick-oxide headers. VREF is pulled to VSS by a thick-oxide NMOS, so the LDOs see a defined 0 V. Its leakage with PD low moves VREF by under 1 uV at fast_hot and at ff MOS with wcs passives and 85 C, where a minimum thin-oxide device would move it by 0.14 and 0.23 mV (runs leak_fh and leak_ffwcsh of the design review). The register stays powered and keeps both codes, and the trim cell gives them back as soon as PD falls. When PD falls, the reference starts as from a supply ramp, through its own start-up.

The power-down rows of the table above are the current into the analog block's VDD pin, trim cell included, from a transient of the pd bench. With RANGE high, the RANGE input also sinks the gate leakage of the transmission gates, the RANGE inverter and the trim cell's mux selects, drawn from the RANGE driver, and the table above does not include it. With RANGE low it adds none. The whole IP's power-down current is the VDD figure, plus that RANGE current when RANGE is high, plus the leakage of the register, which is synthesised logic on VDD beside the block (28 flip-flops, 22 muxes and the buffers of the routed netlist):

.. list-table:: Power-down current (RL1 for the register, the pd bench of the named CI run for the analog block, run pdr of the design review for the RANGE input)
   :header-rows: 1

   * - Part
     - Source
     - Current
   * - Register
     - kit's fast Liberty (1.32 V, -40 C)
     - 40.5 nA
   * - Register
     - kit's typical Liberty (1.2 V, 25 C)
     - 21.2 nA
   * - Register
     - kit's slow Liberty (1.08 V, 125 C)
     - 108 nA
   * - Register
     - kit's transistor netlists at tt, slow_cold, fast_hot and ff_wcs_cold
     - 21.7, 1.5, 1176 and 54.4 nA
   * - Analog block
     - pd bench, see the table above
     - 0.51 / 0.48 nA at tt (R5), 8.1 nA at fast_hot (run PDH of the design review)
   * - RANGE input, RANGE high
     - pd bench with an ammeter in RANGE, 0.80 V range, mean of the last 10 us of the 50 us pulse
     - 2.4, 0.35, 21.9 and 10.3 nA at tt, slow_cold, fast_hot and ff_wcs_cold

The fast Liberty is characterised at -40 C, where the leakage is small. At fast_hot the register's transistors leak about 1.2 uA (run RL1, every static state of each cell averaged, the routed netlist's cell counts), so the whole IP draws about 1.2 uA in power-down there, and the analog block is a small part of it. Filler and decoupling cells of the routed block are not in its netlist and are not counted.

Power-up and load sequence
--------------------------

The trimmed codes do not survive a power cycle, so the host must load them after every power-up:

#. Hold RESET_N low while VDD ramps up, until VDD is within 1.14 to 1.32 V. Both codes are then 64 and VREF is untrimmed (within the untrimmed figures above). PD may be high or low during the ramp.
#. Release RESET_N. With PD low, wait for VREF to start up (the startup row).
#. Shift the 14-bit word (code080 first) into TRIM_DATA with TRIM_CLK at 10 MHz or less, then give one TRIM_CLK edge with TRIM_LOAD high.
#. VREF moves to the trimmed value within the RANGE settling time.

The codes may be loaded while PD is high. PD may then rise and fall at any time: the codes are kept, VREF falls to 0 V, and after PD falls VREF comes back to its trimmed value within the wake time of the table above. A register left without reset can wake at any code, which can put VREF 13 % low. The logic bench ramps the supply with RESET_N low, checks the middle code, loads codes in both ranges, cycles the power and reloads, and then holds PD high for 50 us with the trimmed codes, checks that VREF is below 10 mV, and checks the trimmed VREF in both ranges after the wake.

Integration notes
-----------------

- Load. VREF comes from the string through a transmission gate, with an output resistance of about 320 k (0.50 V) and 510 k (0.80 V) at tt, so a DC load of 1 nA moves VREF by about 0.3 to 0.5 mV. Both are larger with wcs passives. Drive only high-impedance gates. Thin-oxide gate leakage into VREF moves it and tilts its temperature coefficient. The rows hold with the gate of one 10 by 1 um sg13_lv_nmos, and a larger gate load is outside them. With ff MOS and wcs passives at -20 C (ff_wcs_cold), ten such gates put VREF 1.13 % low with a 0.80 V box TC of 54.5 ppm/C (run ld10 of the design review), and eleven put it 1.23 % low at 60.4 ppm/C, over the specification's 60 (ld11). With 5 pF alone the box TC is 11.6 / 11.2 ppm/C at tt, 16.4 / 16.1 at slow_cold, 21.7 / 21.2 at fast_hot and 13.7 / 13.0 at ff_wcs_cold (ld0). Thick-oxide input devices (sg13_hv_nmos) avoid this. The 5 pF load sets the output pole and the settling after a RANGE change. More capacitance slows both start-up and RANGE settling in proportion.
- Supply. The rows hold with 10 ohm and 1 nH in series with VDD. The supply rejection in the table is a DC figure. The psrr_ac bench gives the rejection from 10 Hz to 10 MHz at every corner (psrr_ac.png, run pac1, `signoff sim signoff/gruref.toml psrr_ac` at the four corners): in the 0.80 V range 64.3, 60.0, 57.8 and 60.7 dB at 1 kHz, 34.3, 36.7, 33.5 and 37.2 dB at 100 kHz and 39.7, 41.5, 37.9 and 38.7 dB at 1 MHz at tt, slow_cold, fast_hot and ff_wcs_cold, with its least, 32.3 dB, near 220 kHz at fast_hot. A supply step of 0.18 V in 100 ns moves VREF by 1.1 to 2.4 mV in the 0.50 V range and 2.1 to 3.9 mV in the 0.80 V range, back within 0.1 % in 5.1 to 8.9 us (run R8).
- Reset. RESET_N must be low until VDD is valid. The codes then hold through any RANGE change.
- RANGE may change at any time, also between unequal codes. The trim cell takes RANGE through a low-pass of about 50 ns before its muxes, so the sections switch on a slow edge, and G moves by at most 27 mV (fast_hot) on a RANGE edge with the codes far apart (X4). The start-up does not fire on a RANGE edge.
- Every analog row was simulated with static trim inputs. Keep TRIM_CLK idle after the load.

Typical curves
--------------

The plots of VREF against temperature, the start-up and RANGE waveforms and the loop gain come from the run folders of R8, the trim curve from R1 (on the circuits before issue 13; R8's trim bench gave no curve, signoff/pending) and the supply-rejection curve from pac1. The plot of VREF against temperature has the tc bench's transistor points beside the model fitted in the model bench of the same run, drawn through that bench's comparison temperatures. The two lie within the model_agreement figure of each other, at most 0.381 mV (fast_hot) in R8. The model's dense sweeps are tabulated in doc/sweeps.rst.

.. image:: vref_temperature.png

.. image:: startup_range.png

.. image:: loop_gain.png

.. image:: vref_trim.png

.. image:: psrr_ac.png

The drawn core (158 by 202 um):

.. image:: gruref_core.png

Known limits
------------

The figures in this section name their run. R1 is the ``.ci/run`` of the README, TR1 the 30-sample trim search, TS1 the steps of every code over 30 samples, and A2, D1, X4, T7E, W2 and tcm1 are runs of the design review.

npn13G2 below its fitted range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's npn13G2 model is fitted for VBE from 0.65 to 0.96 V. At its working current Q1 runs below that range over most of the temperature range, so the curvature of VBE1, and with it the shape of VREF against temperature, rests on the model's extrapolation:

.. list-table:: VBE1 at the working current (tc bench, both ranges, R1)
   :header-rows: 1

   * - Process corner of the run
     - -20 C
     - 25 C
     - 85 C
   * - tt
     - 0.668 V
     - 0.602 V
     - 0.512 V
   * - slow_cold (ss, wcs)
     - 0.670 V
     - 0.604 V
     - 0.514 V
   * - fast_hot (ff, bcs)
     - 0.669 V
     - 0.603 V
     - 0.513 V
   * - ff_wcs_cold (ff, wcs)
     - 0.670 V
     - 0.604 V
     - 0.514 V

VBE1 falls below 0.65 V between -10 and -5 C and stays below it up to 85 C. The temperature coefficients in the table above hold as far as that extrapolation does.

Temperature coefficient of single parts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tc rows are of the nominal part at each corner, as the specification sets them. Mismatch spreads the TC of single parts widely about them, and some parts exceed 60 ppm/C. The trim removes an error of the absolute value at 27 C but not one of the slope, so it does not correct this. Over 30 mismatch samples at tt in the 0.50 V range, each a seeded temperature sweep from -20 to 85 C with every point checked for the working state, the box TC spread from 7.5 to 81.9 ppm/C (mean 34.9, sigma 18.6 ppm/C), and 4 of the 30 samples were over 60 ppm/C (run tcm1).

DC loop gain
~~~~~~~~~~~~

The loop bench reads the DC loop gain two ways (R5). Broken at G only, it is 31.6 dB at tt, 35.4 dB at slow_cold, 23.4 dB at fast_hot and 37.8 dB at ff_wcs_cold. The amplifier makes the cascode bias vcas from its own bias branch, so vcas follows G, and that second loop through the cascodes stays closed when only G is broken and sets this reading. With the mirror's vcas held quiet for AC as well, the bench reads 69.7, 70.0, 69.0 and 67.4 dB, the amplifier's own gain times the core's factor. The loop gain divides the amplifier's offset and the mirror's error into VREF, and every row of the table above already contains its effect.

Output noise
~~~~~~~~~~~~

The output noise from 10 Hz to 100 kHz in the 0.80 V range is 216.1 uVrms at tt, from .noise (R5), against a goal of 300 uVrms. The largest contributors are M2 (128.5 uVrms), M3 (81.7 uVrms) and the amplifier load XMl2 (76.8 uVrms), mostly the channel noise of the mirror, which a 3 pF capacitor on each tap filters above about 40 kHz. A load that needs less can filter VREF with a series resistor and a capacitor of its own.

Simulated operating point
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop has a zero-current state, so every operating point starts from one power-up transient. ngspice's npn13G2 model (VBIC) keeps the capacitor conductances of that transient's last step in its small-signal state, which made the phase margins 4 to 12 deg high and the noise 4 to 11 % high in earlier runs, depending on the step (D1). The benches therefore take every operating point from a DC solve in a fresh copy of the circuit, seeded with the transient's last point, and a run fails if a solve falls back on gmin stepping, source stepping or a transient, or if a point is not in the working state (start-up released, G well below VDD, the loop current continuous from point to point). The DC rows (VREF, supply rejection, tc) read node voltages only and were never affected by the small-signal state.

Trim step at the major carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search trimmed all 30 mismatch samples to within 0.106 % and 0.064 % (TR1). The residual of 0.21 % and 0.13 % holds wherever a step is under 0.42 % and 0.26 %. At the major carry one sample in 30 had a step of 0.434 % and 0.272 % (TS1), so a part of that kind whose untrimmed error falls in the middle 3 % of that one step would trim to 0.217 % and 0.136 %. Taking the carry's spread (TS1) and the untrimmed spread (TR1) as normal, that is about 2 parts in 100,000 in each range.

RANGE change on a trimmed part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The toggle_trimmed bench changes RANGE five times with the codes apart (0 against 127, 0 against 63, and 64 against 63 across the major carry). It settled to 1 % in 13.03 us at tt, 19.51 us at slow_cold, 7.82 us at fast_hot and 19.26 us at ff_wcs_cold (X4). Over 30 mismatch samples at tt, 28 settled in 13.28 to 13.40 us (T7E). ngspice stalled in the other two at the instant the trim muxes flip, and at a finer time step those two settled in 13.26 and 13.32 us. The stall was not cleared in three recorded attempts (design review, T7), and it is listed as open in the project.

Behavioural model
~~~~~~~~~~~~~~~~~

The Verilog-A model (doc/model.rst) is continuous-time and gives VREF and the supply current only. It agrees with the transistors on VREF over -20 to 85 C within 0.099 mV at tt, 0.124 mV at slow_cold, 0.375 mV at fast_hot and 0.610 mV at ff_wcs_cold (R1), against 2 mV allowed. After a supply ramp it settles 1.3 to 2.6 us earlier than the transistors and ends within 0.15 mV of them. It has no noise, mismatch or loop dynamics.
