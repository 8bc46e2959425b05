gruref datasheet
================

gruref is a dual-range bandgap voltage reference for the analog domain of an optical-link transceiver, delivered as a hard IP block on IHP SG13G2. It gives 0.50 V or 0.80 V, selected by the RANGE pin, into the high-impedance inputs of the LDO error amplifiers and the bias generator. It runs from 1.14 to 1.32 V over -20 to 85 C and draws about 8.3 uA.

It is a current-mode bandgap. VBE of Q1 (8 npn13G2) drives a current through R1a, and the PTAT difference (kT/q) ln 8 between Q1 and Q2 (64 npn13G2) drives a current through R0. An error amplifier holds the two core nodes equal, and a cascoded PMOS mirror returns the summed current through a tapped rhigh string. A transmission gate puts the 0.50 V tap or the 0.80 V top of the string on VREF. Because the output is a current times a resistor ratio, it is not tied to the 1.2 V bandgap voltage and fits under the 1.14 V supply.

Six trim sections at the foot of the string scale both outputs. A volatile register holds one 6-bit code for each range, and RANGE picks the code of the present range.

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
     - low sets both codes to 32, the untrimmed state. Hold it low until VDD is valid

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

Trim
----

The sections b0 to b5 sit in series below the string and weigh 1/4, 1/2, 1, 2, 4 and 8 rhigh units. A set bit puts its section in, and a clear bit closes the thick-oxide NMOS switch across it. A section at the foot adds the same voltage to both outputs, which is a smaller share of the 0.80 V output, so each range has its own code and the trim cell picks the code of the present range with RANGE (a kit mux and inverter for each section). VREF rises with the code. Code 32 puts only b5 in and gives the string its nominal 96 units (0.80 V) and 60 units (0.50 V), so it is the untrimmed state in which every row of the table above is judged.

.. list-table::
   :header-rows: 1

   * - Range
     - Units at code 32
     - Code 0 to 63, against code 32
     - Step
   * - 0.50 V
     - 60
     - -13.3 % to +12.9 %
     - 0.42 %
   * - 0.80 V
     - 96
     - -8.3 % to +8.1 %
     - 0.26 %

These are the ideal figures of the unit counts. The trim bench measures them on the transistors (table above, figure ``vref_trim.png``).

Trim register
~~~~~~~~~~~~~

The register is synthesised logic beside the analog block. It has a 12-bit shift register and a 12-bit holding register that drives the codes.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bits of the serial word
     - Meaning
   * - 11 to 6 (sent first)
     - code080, MSB first, used while RANGE is high
   * - 5 to 0 (sent last)
     - code050, MSB first, used while RANGE is low

TRIM_DATA is sampled on each rising edge of TRIM_CLK while TRIM_LOAD is low. With TRIM_LOAD high, the next rising edge of TRIM_CLK copies the shift register into the holding register and does not shift. The codes change only on that edge or on reset, so shifting a new word does not disturb VREF. RESET_N is asynchronous and sets both registers to code 32.

Production test
~~~~~~~~~~~~~~~

The register is volatile, and the kit has no fuse or one-time-programmable cell, so the codes live in the host's non-volatile store. At 27 C and 1.2 V the tester holds RANGE low, searches code050 for the VREF nearest 0.500 V, then holds RANGE high and searches code080 for the VREF nearest 0.800 V, and writes both codes to the host's store. VREF rises with the code, so a binary search from code 32 converges. The trim-search bench runs this search on the transistors of each mismatch sample (table above).

Power-up and load sequence
--------------------------

The trimmed codes do not survive a power cycle, so the host must load them after every power-up:

#. Hold RESET_N low while VDD ramps up, until VDD is within 1.14 to 1.32 V. Both codes are then 32 and VREF is untrimmed (within the untrimmed figures above).
#. Release RESET_N and wait for VREF to start up (the startup row).
#. Shift the 12-bit word (code080 first) into TRIM_DATA with TRIM_CLK at 10 MHz or less, then give one TRIM_CLK edge with TRIM_LOAD high.
#. VREF moves to the trimmed value within the RANGE settling time.

A register left without reset can wake at any code, which can put VREF 13 % low. The logic bench ramps the supply with RESET_N low, checks the middle code, loads codes in both ranges, cycles the power and reloads.

Integration notes
-----------------

- Load. VREF comes from the string through a transmission gate, with an output resistance of about 320 k (0.50 V) and 510 k (0.80 V). Drive only high-impedance gates. A DC load of 1 nA moves VREF by about 0.3 to 0.5 mV. The 5 pF load sets the output pole and the settling after a RANGE change. More capacitance slows both start-up and RANGE settling in proportion.
- Supply. The rows hold with 10 ohm and 1 nH in series with VDD. The supply rejection in the table is a DC figure. No AC rejection was simulated.
- Reset. RESET_N must be low until VDD is valid. The codes then hold through any RANGE change.
- RANGE may change at any time. The start-up does not fire on a RANGE edge.
- Every analog row was simulated with static trim inputs. Keep TRIM_CLK idle after the load.

Known limits
------------

LIMITS
