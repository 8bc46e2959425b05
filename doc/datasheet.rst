gruref datasheet
================

gruref is a dual-range bandgap voltage reference for the analog domain of an optical-link transceiver, delivered as a hard IP block on IHP SG13G2. It gives 0.50 V or 0.80 V, selected by the RANGE pin, into the high-impedance inputs of the LDO error amplifiers and the bias generator. It runs from 1.14 to 1.32 V over -20 to 85 C and draws about 8.3 uA.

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
   * - VREF
     - output
     - 0.50 or 0.80 V into high-impedance gates and up to 5 pF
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
     - gate leakage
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

Every analog row is judged untrimmed, at code 32, in both ranges unless its text names one, and at the corners in its Where column. Every corner means tt, slow_cold (ss MOS, wcs passives, 1.14 V, -20 C), fast_hot (ff MOS, bcs passives, 1.32 V, 85 C) and ff_wcs_cold (ff MOS, wcs passives, 1.32 V, -20 C). The measured column gives the least and greatest figure over those runs.

.. include:: characteristics.rst

The tc points, 22 from -20 to 85 C, come from one power-up transient at -20 C and a DC sweep of temperature seeded with its state, each point checked for the working state. The supply rejection, the phase margin and the noise are taken from DC solves seeded in the same way (see Simulated operating point below).

Trim
----

The sections b0 to b5 sit in series below the string and weigh 1/4, 1/2, 1, 2, 4 and 8 rhigh units. A set bit puts its section in, and a clear bit closes the thick-oxide NMOS switch across it. A section at the foot adds the same voltage to both outputs, which is a smaller share of the 0.80 V output, so each range has its own code and the trim cell picks the code of the present range with RANGE (a kit mux and inverter for each section). VREF rises with the code. Code 32 puts only b5 in and gives the string its nominal 96 units (0.80 V) and 60 units (0.50 V), so it is the untrimmed state in which every row of the table above is judged.

.. list-table::
   :header-rows: 1

   * - Range
     - Units at code 32
     - Code 0 and 63, against code 32
     - Step
     - Major carry (code 31 to 32)
   * - 0.50 V
     - 60.006
     - -13.31 % and +12.88 %
     - 0.412 to 0.424 %
     - 0.996 steps
   * - 0.80 V
     - 96.005
     - -8.31 % and +8.03 %
     - 0.257 to 0.265 %
     - 0.996 steps

These figures come from the trim bench at tt on the extracted core (runs K2 and S5, which agree), which sets each of the 64 codes in turn and reads VREF after 40 us (figure ``vref_trim.png``). VREF rises over every code in both ranges. The units at code 32 are VREF at code 32 over the nominal unit current, against the 60 and 96 of the string. The closed switches add at most 0.02 unit at the worst crossing, and their leakage moves VREF by at most 0.052 mV (ff MOS with wcs passives at 85 C).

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

The register is volatile, and the kit has no fuse or one-time-programmable cell, so the codes live in the host's non-volatile store. At 27 C and 1.2 V the tester holds RANGE low, searches code050 for the VREF nearest 0.500 V, then holds RANGE high and searches code080 for the VREF nearest 0.800 V, and writes both codes to the host's store. VREF rises with the code, so a binary search from code 32 converges in five trials, after which the tester keeps the nearer of the found code and the next one up.

The trim-search bench runs this search on the transistors of fixed-seed mismatch samples at tt, each range in its own power-up with RANGE held. Over 30 samples (run P5, doc/trim_search.csv) the untrimmed error spread from -2.99 to +1.59 % (0.50 V) and -3.23 to +1.48 % (0.80 V), the codes found were 28 to 39 and 26 to 44, and the trimmed error was at most 0.281 % and 0.168 %. The design target of half a step (0.21 % and 0.13 %) held for 29 of the 30 samples in each range. The two misses lie beside the major carry, where rhigh mismatch between b5 and b0 to b4 can make one step up to twice its size (see Known limits).

Power-up and load sequence
--------------------------

The trimmed codes do not survive a power cycle, so the host must load them after every power-up:

#. Hold RESET_N low while VDD ramps up, until VDD is within 1.14 to 1.32 V. Both codes are then 64 and VREF is untrimmed (within the untrimmed figures above).
#. Release RESET_N and wait for VREF to start up (the startup row).
#. Shift the 14-bit word (code080 first) into TRIM_DATA with TRIM_CLK at 10 MHz or less, then give one TRIM_CLK edge with TRIM_LOAD high.
#. VREF moves to the trimmed value within the RANGE settling time.

A register left without reset can wake at any code, which can put VREF 13 % low. The logic bench ramps the supply with RESET_N low, checks the middle code, loads codes in both ranges, cycles the power and reloads.

Integration notes
-----------------

- Load. VREF comes from the string through a transmission gate, with an output resistance of about 320 k (0.50 V) and 510 k (0.80 V). Drive only high-impedance gates. A DC load of 1 nA moves VREF by about 0.3 to 0.5 mV. The 5 pF load sets the output pole and the settling after a RANGE change. More capacitance slows both start-up and RANGE settling in proportion.
- Supply. The rows hold with 10 ohm and 1 nH in series with VDD. The supply rejection in the table is a DC figure. No AC rejection was simulated.
- Reset. RESET_N must be low until VDD is valid. The codes then hold through any RANGE change.
- RANGE may change at any time. The start-up does not fire on a RANGE edge.
- Every analog row was simulated with static trim inputs. Keep TRIM_CLK idle after the load.

Typical curves
--------------

Each plot names its run. The plot of VREF against temperature has the tc bench's transistor points (S7) with the model's sweep (fits of run S3) beside them. The model follows the slope. Its level lies within 0.09 mV of the tc points at tt and slow_cold in the 0.50 V range, and up to 1.36 mV off them at ff_wcs_cold in the 0.80 V range, because the model bench fits and compares it against transistor runs of its own (model_agreement), not against the tc bench. The model's sweeps are tabulated in doc/sweeps.rst.

.. image:: vref_temperature.png

.. image:: startup_range.png

.. image:: loop_gain.png

.. image:: vref_trim.png

The drawn core (151 by 158 um):

.. image:: gruref_core.png

Known limits
------------

The figures in this section name their run. S7 is the ``.ci/run`` of the README, P5 the 30-sample trim search, and A2, D1 and E1 are runs of the design review.

npn13G2 below its fitted range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's npn13G2 model is fitted for VBE from 0.65 to 0.96 V. At its working current Q1 runs below that range over most of the temperature range, so the curvature of VBE1, and with it the shape of VREF against temperature, rests on the model's extrapolation:

.. list-table:: VBE1 at the working current (tc bench, both ranges, S7)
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

VBE1 falls below 0.65 V between -10 and -5 C and stays below it up to 85 C.

The trim removes an error of the absolute value at 27 C but not one of the slope. The temperature coefficients in the table above hold as far as that extrapolation does.

DC loop gain
~~~~~~~~~~~~

The loop bench reads a DC loop gain of 38.8 dB at tt, 39.6 dB at slow_cold, 34.1 dB at fast_hot and 43.1 dB at ff_wcs_cold (S7). Its probe breaks the loop at G only, and a second loop through the cascode bias vcas stays closed and sets that figure. The amplifier alone has 74.5 dB at tt (A2). The loop gain divides the amplifier's offset and the mirror's error into VREF, and every row of the table above already contains its effect.

Output noise
~~~~~~~~~~~~

The output noise from 10 Hz to 100 kHz in the 0.80 V range is 307.8 uVrms at tt, from .noise (S7), against a goal of 300 uVrms. Flicker noise of M2, M3 and the amplifier load dominates. A load that needs less can filter VREF with a series resistor and a capacitor of its own.

Simulated operating point
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop has a zero-current state, so every operating point starts from a power-up transient. ngspice's npn13G2 model (VBIC) keeps the capacitor conductances of that transient's last step in its small-signal state, which made the phase margins of S5 4 to 12 deg higher than those of S7, and the noise 4 to 11 % high depending on the step (D1). The benches therefore take every operating point from a DC solve in a fresh copy of the circuit, seeded with the transient's last point, and a run fails if a solve falls back on gmin stepping, source stepping or a transient, or if a point is not in the working state (start-up released, G well below VDD, the supply current continuous from point to point). The DC rows (VREF, supply rejection, tc) read node voltages only and were never affected by the small-signal state.

Trim residual
~~~~~~~~~~~~~

The production search trims to within half a step (0.21 % and 0.13 %) for 29 of 30 mismatch samples in each range (P5). The worst samples ended at 0.281 % and 0.168 %, beside the major carry (code 31 to 32), where the mismatch of the b5 section against b0 to b4 made that one step up to twice its size. A system that needs the half step on every part must allow for this.

RANGE change on a trimmed part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The toggle bench changes RANGE with both codes at 32. A RANGE change between unequal codes also switches the trim sections. With codes 0 and 63 over 30 mismatch samples at tt (E1), 12 samples settled to 1 % in 12.55 to 12.64 us, and the simulator stalled in the other 18, so the settling on every trimmed part has not been shown. The trim search sets RANGE before power-up in each range.

Behavioural model
~~~~~~~~~~~~~~~~~

The Verilog-A model (doc/model.rst) is continuous-time and gives VREF and the supply current only. It agrees with the transistors on VREF over -20 to 85 C within 0.106 mV at tt, 0.125 mV at slow_cold, 0.385 mV at fast_hot and 0.622 mV at ff_wcs_cold (S7), against 2 mV allowed. After a supply ramp it settles 1.2 to 2.7 us earlier than the transistors and ends within 0.16 mV of them. It has no noise, mismatch or loop dynamics.
