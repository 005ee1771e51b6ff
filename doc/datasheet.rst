Hohband datasheet
=================

Hohband is a 3.1 to 6.1 GHz ultra-wideband low-noise amplifier IP on IHP SG13G2 for the receive path of an impulse-radio UWB transceiver. Over process, supply and temperature it gives 15.7 dB or more of gain, flat within 2.9 dB, behind an input match of -9.9 dB or better, with a noise figure of 5.22 dB or less, from a single 1.08 to 1.32 V supply that it may share with digital logic. Over mismatch as well, the noise figure's mean plus three sigma is 5.37 dB at the worst sign-off corner and 5.42 dB at the worst crossing. It needs no external part besides the four coils of the level above.

Each of these is the worst of the five sign-off corners, the six crossings and the mismatch samples, from the extracted core with capacitance only in the packaged fixture:

=====================  ==========  ===================================================  =====================================================
figure                 worst       where                                                run
=====================  ==========  ===================================================  =====================================================
S21, lowest in band    15.73 dB    slow transistors with fast passives, 85 C, 1.08 V    ``make crossings`` at commit 7ee5261 (runs only)
S21, peak-to-peak      2.86 dB     the same crossing                                    ``make crossings`` at commit 7ee5261 (runs only)
S11, highest in band   -9.94 dB    fast transistors with slow passives, -20 C, 1.32 V   ``make crossings`` at commit 7ee5261 (runs only)
noise figure           5.22 dB     slow transistors with fast passives, 85 C, 1.08 V    ``make crossings`` at commit 7ee5261 (runs only)
noise figure, mean     5.37 dB     slow_hot, 30 samples                                 ``signoff run signoff/hohband.toml`` at commit 760c1c0
plus three sigma       5.42 dB     slow transistors with fast passives, 30 samples      ``make crossings`` at commit 7ee5261 (runs only)
=====================  ==========  ===================================================  =====================================================

``make crossings`` at commit 7ee5261 ran every bench at the six crossings but stopped before writing doc/crossings.rst, because the edge bench lost its time step at one crossing (design notes, Edge bench at a crossing), so the figures marked runs only come from its run folders, and doc/crossings.rst is still the record of commit 524f9b5, with Q2 at 1 mA. The five sign-off corners alone give 16.98 dB, 2.45 dB, -10.02 dB and 5.18 dB. The record with wire resistance (doc/resistance.rst) gives a noise figure above 5.5 dB at slow_hot, and it is on the pending list (see Electrical characteristics). The core is one drawn, DRC- and LVS-clean cell of 300 x 364 um.

Description
-----------

The input stage is a common-base npn13G2 (Q1, 16 instances) whose 1/gm terminates the antenna port in 50 ohm across the band. Its emitter returns through the coil LE, which also tunes out the capacitance of the emitter node, and Rdeg (28 ohm, bypassed by Cdeg of 5 pF) to the input stage's own ground VSSRF, and its base is held at AC ground by Cb1 to VSSRF. A 10 kohm bleed keeps RFIN at VSSRF when the antenna floats, and npn13G2 clamps from the emitter node to VSSRF limit the reverse emitter-base voltage of Q1 on fast edges at the pad. The load of Q1 is R1 in series with the peaking coil L1. A common-emitter gain stage (Q2, four instances at 0.5 mA each) follows. Its emitter sees 8 ohm that is never bypassed, for linearity, in series with Re2 in parallel with Ce2, so the gain tilts up toward 6.1 GHz, and its load is R2 shunt-peaked by LP. The output stage (Q3) is a common-emitter HBT with resistive shunt feedback, fed from VDD through the coil LC, and drives the 50 ohm mixer input through Cout.

An sg13_lv MOS current mirror copies the 50 uA reference on IBIAS, scales it by the trim code, and feeds one reference HBT in each stage. Every RF transistor is a mirror of its own reference, with the reference's emitter and base resistors matched to those of the stage. Rer1 (30 ohm) copies Rdeg and LE's 2 ohm, so the area spread of the HBTs and LE's tolerance move Ic1 little. R1 and R2 return to a front rail VDDF, fed from VDD through an rsil and decoupled on chip, so supply ripple and the signal current of the output stage close no loop around the three stages.

::

           VDDF (VDD through Rf0, with Cf0 to VSS)           VDD
                |                   |                         |
                L1                  LP                        LC
                R1                  R2                        |
   RFIN - Cin -+- Q1 (CB) -- n1 -- Cc1 -- Q2 (CE) -- n2 -- Cc2 -- Q3 (CE) -- c3 -- Cout -- RFOUT
               |   base to VSSRF by Cb1    emitter: Re2 || Ce2     emitters: 4 x Re3
               LE                                                  Rfb + Cfb from c3 to the base of Q3
               |
              ret - Rdeg || Cdeg - VSSRF     (RFIN - 10 kohm - VSSRF, emitter clamps to VSSRF, 100 ohm from VSSRF to VSS)

   IBIAS, TRIM2..0 -> hohband_bias -> i1, i2, i3 -> Qr1, Qr2, Qr3 -> bases of Q1, Q2, Q3
   VDD -> hohband_decap -> VSS, and VDD -> Rf0 -> VDDF

The IP contains no logic. The trim code is static on its pins and switches legs of the NMOS mirror directly, so the IP has no Liberty view, no logic testbench and no place-and-route flow.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - kind
     - description
   * - RFIN
     - RF input
     - 50 ohm antenna port, DC-blocked by Cin inside the core, so an antenna or filter with a DC path to VSS leaves the bias alone
   * - RFOUT
     - RF output
     - 50 ohm port into the mixer, DC-blocked by Cout
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - ground of the core and reference of RFOUT
   * - VSSRF
     - ground
     - the input stage's own ground, bonded apart from VSS beside RFIN (two bonds, 0.3 nH and 0.1 ohm in all): the returns of Cb1 and Rdeg, the 10 kohm bleed from RFIN and the emitter clamps. 100 ohm inside the core ties it to VSS. It has no substrate taps of its own. The antenna's reference on the board
   * - IBIAS
     - bias input
     - 50 uA sourced into the pin by the chip's reference
   * - TRIM2, TRIM1, TRIM0
     - static inputs
     - CMOS levels, binary code, 4 (100) is nominal
   * - emit, ret, n1, peak1, n2, peak2, c3
     - coil pins
     - on TopMetal2 at the edge of the core, for LE (emit to ret), L1 (peak1 to n1), LP (peak2 to n2) and LC (VDD to c3)

Conditions
----------

Every figure below is taken under these conditions, which are those of the project's testbenches.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - item
     - condition
   * - supply
     - 1.08 to 1.32 V from the board's ground through 1 nH and 0.5 ohm of package
   * - grounds
     - VSS through 0.5 nH and 0.1 ohm, and VSSRF through 0.3 nH and 0.1 ohm of its own, to the board's ground. Every output is taken at RFOUT against VSS
   * - temperature
     - -20 to 85 C
   * - corners
     - tt at 1.2 V and 27 C. slow_hot and slow_cold: ss MOS with wcs resistors, capacitors and HBTs at 1.08 V, 85 and -20 C. fast_cold and fast_hot: ff MOS with bcs resistors, capacitors and HBTs at 1.32 V, -20 and 85 C
   * - bias
     - 50 uA into IBIAS with 1 Mohm across it, trim code 4 through 1 kohm per pin
   * - source
     - 50 ohm at 290 K on the board's ground, DC-coupled to RFIN, with 100 fF of pad and protection from RFIN to VSSRF
   * - load
     - 50 ohm with the mixer's 150 fF from RFOUT to VSS, noiseless
   * - coils
     - LE 5 nH, L1 14 nH, LP 10 nH, LC 5 nH, each with a Q of 10 or more at 4.6 GHz, a DC resistance of 0.4 ohm per nH (2, 5.6, 4 and 2 ohm) within 0.5 to 2 times, aluminium tempco, and 2.5 fF per nH at each end. The model puts the DC resistance in series and the rest of the loss in a section that acts near 4.6 GHz
   * - core
     - the extracted netlist of the drawn hohband_core (capacitance only), unless the source column says otherwise

Electrical characteristics
--------------------------

The source of each figure is one of three. *Extracted* figures come from ``signoff run signoff/hohband.toml`` at commit 760c1c0, on the extracted core in the packaged fixture, at the five corners and, where the row has samples, over 30 fixed-seed mismatch samples. *Schematic* figures come from the schematic netlist, in the run named in the row. *Model* figures come from the behavioural model in the same sign-off run. The typical column is tt, the worst column is the worst corner (or sample) with its name.

.. list-table::
   :header-rows: 1
   :widths: 20 30 14 14 14 8

   * - row
     - figure
     - limit
     - typical (tt)
     - worst
     - source
   * - s21_min
     - S21, lowest in band
     - 12 dB or more
     - 20.53 dB
     - 16.98 dB (slow_hot)
     - extracted
   * - s21_flatness
     - S21, peak-to-peak in band
     - 3 dB or less
     - 2.00 dB
     - 2.45 dB (slow_hot)
     - extracted
   * - s11
     - S11, highest in band
     - -8 dB or less
     - -12.26 dB
     - -10.02 dB (fast_cold)
     - extracted
   * - noise_figure
     - noise figure, highest in band, from .noise
     - 5.5 dB or less
     - 3.87 dB
     - 5.18 dB (slow_hot)
     - extracted
   * - stability_k
     - Rollett K, lowest from 0.1 to 20 GHz
     - above 1
     - 22.4
     - 16.0 (fast_cold)
     - extracted
   * - stability_b1
     - B1, lowest from 0.1 to 20 GHz
     - above 0
     - 0.0032
     - 0.0025 (fast_cold)
     - extracted
   * - supply_ripple
     - ripple from the supply source to RFOUT, 1 to 100 MHz
     - -15 dB or less
     - -22.28 dB
     - -21.48 dB (slow_cold)
     - extracted
   * - stability_quiet
     - peak RFOUT with no input after power-up, against the pulse's peak output
     - -30 dB or less
     - -83.31 dB
     - -79.20 dB (slow_hot)
     - extracted
   * - power
     - power from VDD and IBIAS
     - 14 mW or less, tt
     - 11.37 mW
     -
     - extracted
   * - noise_figure_4g
     - noise figure at 4 GHz (stretch)
     - 4.5 dB or less, tt
     - 3.72 dB
     -
     - extracted
   * - iip3
     - input third-order intercept at 4.6 GHz (stretch)
     - -10 dBm or more, tt
     - -16.78 dBm, missed
     -
     - extracted
   * - function_typical
     - pulse gain, 3.1 to 6.1 GHz Gaussian pulse after power-up
     - 12 dB or more, tt
     - 21.34 dB
     -
     - extracted
   * - function
     - pulse gain, every corner
     - 12 dB or more
     - 21.34 dB
     - 18.02 dB (slow_hot)
     - extracted
   * - s11_mismatch
     - S11 over 30 mismatch samples
     - -8 dB or less
     -
     - -11.69 dB (tt sample 12)
     - extracted
   * - s21_min_mismatch
     - S21 over 30 mismatch samples
     - 12 dB or more
     -
     - 20.07 dB (tt sample 18)
     - extracted
   * - model_agreement
     - model minus transistors, S21 at 4.6 GHz
     - 1 dB or less
     - 0.124 dB
     - 0.132 dB (slow_hot)
     - model and extracted
   * - model_s21_min
     - S21 of the model, lowest in band
     - 12 dB or more
     - 20.36 dB
     - 16.80 dB (slow_hot)
     - model
   * - model_s21_flatness
     - S21 of the model, peak-to-peak in band
     - 3 dB or less
     - 2.08 dB
     - 2.54 dB (slow_hot)
     - model
   * - model_s11
     - S11 of the model, highest in band
     - -8 dB or less
     - -12.20 dB
     - -10.13 dB (fast_cold)
     - model
   * - model_noise_figure
     - noise figure of the model, highest in band
     - 5.5 dB or less
     - 3.91 dB
     - 5.36 dB (slow_hot)
     - model
   * - dc_short_antenna_s11
     - S11 with an antenna that shorts RFIN to VSS at DC
     - -8 dB or less
     - -12.28 dB
     - -10.03 dB (fast_cold)
     - extracted
   * - dc_short_antenna_bias
     - Ic of Q1 with the same antenna
     - 0.657 to 0.803 mA
     - 0.751 mA
     - 0.712 to 0.776 mA
     - extracted
   * - bias_q1
     - Ic of Q1
     - 0.657 to 0.803 mA
     - 0.751 mA
     - 0.712 to 0.776 mA
     - extracted
   * - bias_q2
     - Ic of Q2
     - 1.71 to 2.09 mA
     - 1.944 mA
     - 1.766 mA (slow_cold)
     - extracted
   * - bias_q3
     - Ic of Q3
     - 4.5 to 5.5 mA
     - 5.15 mA
     - 5.42 mA (fast_hot)
     - extracted
   * - bias_q1_mismatch
     - sigma over mean of Ic1, 30 samples
     - 3% or less
     - 2.03%
     -
     - extracted
   * - bias_q2_mismatch
     - sigma over mean of Ic2, 30 samples
     - 4% or less
     - 5.04%, missed (see below); 3.69% on the schematic
     -
     - extracted, schematic
   * - noise_figure_mismatch
     - mean plus three sigma of the noise figure, 30 samples at each corner
     - 5.5 dB or less
     - 4.01 dB
     - 5.37 dB (slow_hot)
     - extracted
   * - power_up
     - settling of the supply current to 1% after a 100 ns ramp of the supply, the reference and the trim pins together; a faster ramp settles later
     - 200 ns or less
     - 107 ns
     - 123 ns (slow_cold)
     - extracted
   * - stability_k_coupled_ground
     - Rollett K from 0.1 to 20 GHz, ground bonds coupled by 0.3
     - above 1
     - 3.82
     - 2.21 (fast_cold)
     - extracted
   * - stability_b1_coupled_ground
     - B1 from 0.1 to 20 GHz, ground bonds coupled by 0.3
     - above 0
     - 0.0032
     - 0.0025 (fast_cold)
     - extracted
   * - stability_k_ideal_ground
     - Rollett K from 0.1 to 20 GHz, ideal grounds
     - above 1
     - 72.2
     - 39.3 (fast_cold)
     - extracted
   * - stability_b1_ideal_ground
     - B1 from 0.1 to 20 GHz, ideal grounds
     - above 0
     - 0.0030
     - 0.0023 (fast_cold)
     - extracted
   * - stability_quiet_coupled_ground
     - quiet window, ground bonds coupled by 0.3
     - -30 dB or less
     - -83.31 dB
     - -79.22 dB (slow_hot)
     - extracted
   * - stability_quiet_ideal_ground
     - quiet window, ideal grounds
     - -30 dB or less
     - -83.77 dB
     - -79.63 dB (slow_hot)
     - extracted
   * - le_resistance_half_bias
     - Ic of Q1 with LE's DC resistance at half its stated value
     - 0.657 to 0.803 mA
     - 0.762 mA
     - 0.789 mA (fast_hot)
     - extracted
   * - le_resistance_double_bias
     - Ic of Q1 with LE's DC resistance at twice its stated value
     - 0.657 to 0.803 mA
     - 0.730 mA
     - 0.695 mA (slow_cold)
     - extracted
   * - edge_reverse_eb
     - peak reverse emitter-base voltage of Q1, 4 V edges of 200 ps from 5 ohm at the pad (tt, slow_hot, fast_cold)
     - 1.0 V or less
     - missed (see below)
     - fails at slow_hot once the edge bench's time step is 0.5 ps or less
     - extracted
   * - edge_n1
     - lowest voltage of n1 on the same edges
     - -0.5 V or more
     - -1.14 V, missed
     - -1.16 V (slow_hot)
     - extracted
   * - noise_figure_in_chip
     - noise figure, highest in band, slow_hot
     - 5.2 dB or less
     -
     - 5.18 dB (slow_hot)
     - extracted
   * - iip3_full_gain
     - input third-order intercept at 4.6 GHz, two tones of -45 dBm
     - -18 dBm or more, tt
     - -16.78 dBm
     -
     - extracted
   * - power_full_gain
     - power from VDD and IBIAS
     - 13 mW or less, tt
     - 11.37 mW
     -
     - extracted
   * - compression_full
     - gain of a 4.6 GHz tone at -32 dBm below its gain at -62 dBm
     - 1 dB or less, tt
     - 0.25 dB
     -
     - extracted
   * - pulse_gain_agreement
     - linear gain of the test pulse through the run's own S21, minus its pulse gain
     - -0.5 to 0.5 dB
     - 0.03 dB
     - 0.05 dB (slow_hot)
     - extracted

The rows marked stretch gate nothing. iip3 misses its -10 dBm (see Linearity). bias_q2_mismatch misses on the extracted netlist that signoff simulates only because that netlist holds the four drawn instances of Q2 as one device with nx = 4, which draws one mismatch factor instead of four. LVS matches four instances, and the schematic, which has them, gives 3.69% (``make bias-spread``). edge_reverse_eb is the project's own row and passes in the sign-off run only because its edge bench takes 5 ps steps, which do not settle the peak on the rising edge that ends the negative pulse; it is on the pending list, and the specification sets no junction rating. edge_n1 is the project's own row and misses after three attempts (design notes). On a falling edge at the pad Q1 saturates and n1 follows its emitter until the collector-substrate junction of Q1 clamps it, so the pad's protection must hold RFIN within 1 V of VSSRF (edges of 1 V keep n1 at -0.47 V or above on the schematic). noise_figure_in_chip holds a margin of 0.3 dB below the specification's 5.5 dB.

Trim
----

Every stage current is its nominal value times (12 + code) / 16. The table gives the collector currents and the S-parameters at tt on the extracted core, from ``signoff sim signoff/hohband.toml sparam --corner tt --samples 0 --at trim=0,1,2,3,4,5,6,7`` at commit 3f97654. Every other figure of this datasheet is at code 4.

===============  ========  ========  ========  ============  =====================  ============  ===================
code (TRIM2..0)  Ic1 (mA)  Ic2 (mA)  Ic3 (mA)  S21 min (dB)  S21 peak-to-peak (dB)  S11 max (dB)  S21 at 4.6 GHz (dB)
===============  ========  ========  ========  ============  =====================  ============  ===================
0 (000)          0.562     1.471     3.85      18.01         2.18                   -14.46        19.51
1 (001)          0.609     1.590     4.18      18.76         2.12                   -14.13        20.23
2 (010)          0.656     1.708     4.50      19.42         2.08                   -13.59        20.87
3 (011)          0.704     1.826     4.82      20.00         2.04                   -12.94        21.43
4 (100)          0.751     1.944     5.15      20.53         2.00                   -12.26        21.93
5 (101)          0.798     2.061     5.47      20.99         1.97                   -11.61        22.38
6 (110)          0.846     2.178     5.80      21.41         1.94                   -11.00        22.79
7 (111)          0.893     2.294     6.12      21.79         1.91                   -10.43        23.15
===============  ========  ========  ========  ============  =====================  ============  ===================

Linearity
---------

At tt on the extracted core the input third-order intercept at 4.6 GHz is -16.78 dBm, from two tones at 4.60 and 4.62 GHz of -45 dBm each (benches/iip3.sp in the sign-off run above), against the project's -18 dBm and a stretch goal of -10 dBm. A tone at -32 dBm is compressed by 0.25 dB (benches/compression.sp in the same run), and ``make compression`` puts the input 1 dB compression point at -26.03 dBm (doc/compression.rst, made at commit 6380fa8).

``make iip3`` sweeps the two tones from -55 to -40 dBm at tt on the schematic, 10 dB or more below the compression point. In its record (doc/iip3.rst, made at commit 3f97654) the tones rise with a slope of 0.99 and the products with 3.04, and the intercept from the fit is -20.09 dBm on the schematic, whose gain is about 3 dB higher than that of the extracted core.

The products come from the gain stage. Q2 runs at 2 mA with 8 ohm of its emitter resistance left unbypassed, which raised the intercept on the extracted core from -21.16 to -16.78 dBm for 1.1 mW. Even with the gain stage made ideally linear the schematic reached only -15.5 dBm, limited by the swing at n1 that the first stage's gain, set for the noise figure, produces. doc/iip3.rst records the attempts.

Behavioural model
-----------------

The model (model/) cascades the 100 fF pad, the three stages and the mixer's 150 fF with scikit-rf, each stage a noisy two-port: its S-parameters with the correlation matrix of its noise. The stage two-ports come from ngspice runs (.sp with its noise flag) on the extracted core at the same corner, cut where the next stage's coupling capacitor meets n1 and n2, with each stage driven alone between 50 ohm ports while the rest of the core stays biased. The model bench writes each stage, and the whole amplifier from the same run, as a Touchstone file with its noise parameters, and compares the model's S21 at 4.6 GHz with that of the whole amplifier (row model_agreement). ``make touchstone`` leaves the whole amplifier at each corner in build/touchstone/hohband_CORNER.s2p for system simulation, from 0.1 to 20 GHz in 50 MHz steps, with the pad and the mixer's capacitance inside the ports. Its noise parameters refer to 290 K, and the model reads each file back.

The curves below come from ``make model-sweeps``, which runs the model over the band in 10 MHz steps at the five corners and from -20 to 85 C in steps of 15 C at tt and 1.2 V, each point from the stage two-ports of its own runs. doc/model_sweeps.rst holds the tables and names the run.

.. image:: model_band.png

.. image:: model_temperature.png

Layout
------

.. image:: hohband_core.png

hohband_core is 300 x 364 um (109,200 um2), of which the cap_cmim plates take 40,100 um2 (37%). The plan's budget was 300 x 300 um, and the row of Cdeg and the emitter clamps above Cin and Cb1 takes the difference. The decoupling array lines the top edge, the input stage sits on the left with RFIN, emit, ret and VSSRF on the left edge, the gain stage in the middle, and the output stage on the right with c3 and RFOUT on the right edge. The bias mirror runs along the bottom edge with IBIAS and the trim pins. n1 and peak1 leave at the bottom edge and n2 and peak2 at the right edge. The core passes the kit's DRC and netgen LVS as one cell (``signoff run signoff/hohband_core.toml``), and LU.b and the wide-metal spacing rules are measured on the same GDS by ``make kit-rules``.

Not covered
-----------

- The coils LE, L1, LP and LC are not drawn. Each is a lumped model with a Q of 10 at 4.6 GHz and its DC resistance, and the level above must supply coils of those values, that Q and a DC resistance within 0.5 to 2 times the stated one, with the drawn wiring of its own between them and the coil pins. With every coil at a Q of 8 the noise figure at slow_hot is 5.33 dB (design notes).
- The pad's protection is not part of the core. It must hold RFIN within 1 V of VSSRF on fast edges, since a 4 V edge takes n1 to -1.16 V (row edge_n1).
- The IP has no logic, so it has no Liberty view, no logic testbench, no reset test and no OpenROAD flow.
- The supply ripple figure covers 1 to 100 MHz through the drawn decoupling and the package model, not the coupling of the chip's digital logic through the substrate.
- The noise figure is from .noise and .sp of the extracted core with capacitance only, so the resistance of the drawn wiring is not in it. ``make resistance`` records sparam and noise on the core extracted with resistance as well, in doc/resistance.rst.
- A switchable gain step for strong signals is not part of this version.
