Design review
=============

The plan was reviewed twice against the specification before the circuit was built, once with six findings and once with two further cases. Every finding and case that held is in the table below, with the fix and the run that covers it. The results at tt are from ``signoff run signoff/hohband.toml`` on the schematic, with no layout drawn. Where the table names other corners, their figures come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - run that covers it, result at tt
   * - 1
     - The shared VDD closes a loop around the amplifier. n1 follows VDD through R1, stages 2 and 3 amplify it, and Q3 draws its signal current back through LC and the 1 nH package. K from S-parameters cannot show an oscillation inside the block.
     - serious
     - R1 and R2 return to the front rail VDDF behind Rf0 (30 ohm) and Cf0 (10 pF). LC and the mirror stay on VDD.
     - sparam from 0.1 to 20 GHz with the packaged supply, K 76.8 and B1 0.0123 (B1 0.0086 at fast_cold, where S22 nears 1 at 0.1 GHz behind Cout). pulse quiet window, -48.4 dB (-39.6 dB at slow_cold). sparam repeats the band with an ideal supply, and S21 moves by at most 0.074 dB (0.088 dB over the corners) against 0.5 dB.
   * - 2
     - Ripple on n1 through R1 is carried by stages 2 and 3 and by the series resistance of LC, which the first ripple budget left out.
     - serious
     - Low Rb3 with a 4 pF bypass on the Qr3 node, and Cout of 2.5 pF. The high-pass of Cc1 with Rb2 sits near 53 MHz, not 0.5 GHz (see the design notes).
     - supply, psr_max_db -20.4 dB (-19.0 dB at slow_cold). Ripple, as the highest transfer from 1 to 100 MHz: n1 -0.4 dB, n2 -0.3 dB, base of Q3 -9.0 dB, c3 +1.7 dB.
   * - 3
     - The gain did not add up stage by stage, so the test signals would have driven Q3 into compression.
     - serious
     - The pulse peaks at 1 mV and the two tones are -45 dBm each. The chain gives about 20 dB at tt, more than the 17 dB budget (see the design notes).
     - sparam, gain against the incident wave at 4.6 GHz: n1 15.8 dB, n2 12.0 dB, c3 21.3 dB. pulse gain 19.91 dB against an S21 of 20.43 dB at 4.6 GHz, 0.52 dB apart against 0.5 dB. This misses by 0.02 dB and is listed as pulse-gain-agreement. A pulse of 0.1 mV gives no higher gain, so the gap is linear (the pulse's spectrum reaches beyond the band) and not compression. make iip3 with the slopes is not built yet.
   * - 4
     - The noise figure missed 5.5 dB at slow_hot and fast_hot, because the budget left out the device temperature, re, Rb2, the real rb and the real capacitance of RFIN.
     - serious
     - Q1 of two npn13G2 with Nx = 8 at 0.6 mA, R1 of 500 ohm, Rb2 of 5 kohm, the bypass of the Qr2 node, Cc1 of 0.6 pF and Ce2 of 1.84 pF.
     - noise with the shares of the noise factor by device. At tt: NF 4.05 dB, Q1 0.73, R1 0.40, Q2 0.13, Rb2 0.05, Rfb 0.04, LE 0.04. At slow_hot: NF 5.34 dB (the plan's target was 5.1 dB), Q1 1.10, R1 0.53, Q2 0.25. At fast_hot: 5.08 dB.
   * - 5
     - Shunt peaking in stage 2 could not flatten the pole of n1, so the ripple came to 3.2 to 3.6 dB at the slow corners.
     - serious
     - L1 (1.5 nH) in series with R1 peaks n1, and Ce2 across Re2 tilts the gain up.
     - sparam, s21_ripple_db 1.12 dB at tt, 2.04 dB at slow_hot and 1.78 dB at slow_cold, against 2.5 dB in the plan. The run with LP, L1 and Ce2 moved by 30% was not made.
   * - 6
     - The RF transistors were not pure mirrors of their references. LE's DC resistance, uncompensated base currents, self-heating and a DC-coupled bench port each moved the stage currents.
     - minor
     - Qr1 has an emitter resistor of 8 x the DC resistance of LE, Qr2 of 4 x Re2, and Qr3 of 4 x each Q3 ballast. Each reference's base resistor cancels the base-current drop. Q3 is four repeated instances.
     - Every small-signal bench prints the collector currents. At tt: 0.596, 0.991 and 5.05 mA. Over the corners: 0.588 to 0.599, 0.959 to 1.009 and 4.84 to 5.23 mA, all within 10% (rows bias_q1, bias_q2, bias_q3).
   * - 7
     - RFIN needed an external DC block. An antenna or filter that shorts RFIN to VSS at DC bypasses LE, and Ic of Q1 nearly doubles. Run on the circuit of the plan, Ic rose from 0.59 to 1.04 mA and S11 went from -18.4 to -11.2 dB at tt (1.03 mA and -9.7 dB at slow_cold).
     - serious
     - A 5 pF cap_cmim inside the input leaf between RFIN and the emitters, with LE on the emitter side. LE was retuned to 6 nH. The benches drive RFIN with no coupling capacitor.
     - antenna, at every corner (rows dc_short_antenna_s11 and dc_short_antenna_bias). At tt: Ic of Q1 0.596 mA, S11 -17.7 dB. Worst: 0.588 mA at fast_hot, -15.3 dB at fast_cold.
   * - 8
     - The assembled core is never checked by DRC or LVS, nor extracted. A drawn core that swaps the i1 and i2 wires, leaves VDDF open between two leaves or has a spacing error between them would pass every leaf's own checks while the benches still simulate the correct schematic.
     - serious
     - hohband_core is to be routed with its coil pins and signed off as an analog cell (DRC, LVS), and the extracted rows are to run on its extracted netlist without the estimated wire loads.
     - Not built yet. Listed in the pending list as layout-hohband_core.
