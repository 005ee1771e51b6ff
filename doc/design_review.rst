Design review
=============

The plan was reviewed against the specification before the circuit was built, once with six findings and once with two further cases, and again after the first cut, with six more (entries 9 to 14), before the core was drawn. Every finding and case that held is in the table below, with the fix and the run that covers it. Unless a row says otherwise, the results are from ``signoff run signoff/hohband.toml`` (``make test``) on the extracted core, at tt, with other corners named where they bind. The review of the first cut proposed a slow loop that sets Ic1 from a ratio of two rppd as one answer to entry 10. Repeated instances were chosen instead, so the architecture has no new loop or block and needed no further review. Entries 1 to 14 give the figures of that run at commit 74f5f34, before the block was put in its chip's setting.

A review of the drawn core found the chip around the block kinder in the benches than it will be (entries 15 to 19), and a second review of the revised plan tried the first fixes in simulation (entries 20 to 23) and found one more with the core extracted with resistance (entry 24). Entries 21 and 22 on the gain step itself come with the step. The fixes brought the input stage its own ground pin, a new coil model, Rdeg with its bypass, a bleed, emitter clamps and a tie between the grounds, but no new loop or block, so they needed no further review. Entries 15 on give the figures of ``make test`` at commit 524f9b5 unless they name another run.

The gain step is a new block, so its plan was reviewed again before it was built (entries 25 to 30). That review simulated a trial step outside the extracted core, on the n1 coil pin in the packaged fixture, with the gain stage already at 2 mA: an sg13_lv NMOS of 12 um (ng 6) with its gate on GAIN, a cap_cmim of 1.93 pF or 0.93 pF from n1 with its bottom plate on the switch side, an rppd of 100 um holding the switch node at VSS, and 2 fF of wiring on that node. GAIN was driven from VSS through 1 kohm. The step is not built, so the last column of these entries names the runs of the review and the rows that will cover each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - run that covers it, result
   * - 1
     - The shared VDD closes a loop around the amplifier. n1 follows VDD through R1, stages 2 and 3 amplify it, and Q3 draws its signal current back through LC and the 1 nH package. K from S-parameters cannot show an oscillation inside the block.
     - serious
     - R1 and R2 return to the front rail VDDF behind Rf0 (30 ohm) and Cf0 (10 pF). LC and the mirror stay on VDD.
     - sparam from 0.1 to 20 GHz with the packaged supply, K 80.4 and B1 0.0125 (K 44.4 and B1 0.0087 at fast_cold, where S22 nears 1 at 0.1 GHz behind Cout). pulse quiet window, -63.1 dB (-58.9 dB at slow_hot). sparam repeats the band with an ideal supply, and S21 moves by at most 0.033 dB (0.065 dB at slow_hot) against 0.5 dB.
   * - 2
     - Ripple on n1 through R1 is carried by stages 2 and 3 and by the series resistance of LC, which the first ripple budget left out.
     - serious
     - Low Rb3 with a 4 pF bypass on the Qr3 node, and Cout of 2.5 pF. The high-pass of Cc1 with Rb2 sits near 27 MHz, not 0.5 GHz (see the design notes).
     - supply, psr_max_db -20.4 dB (-19.3 dB at slow_cold). Ripple, as the highest transfer from 1 to 100 MHz: n1 -0.6 dB, n2 -0.5 dB, c3 +1.7 dB. The base of Q3 is inside the core and is no longer probed, because the benches run on the flat extracted netlist.
   * - 3
     - The gain did not add up stage by stage, so the test signals would have driven Q3 into compression.
     - serious
     - The pulse peaks at 1 mV and the two tones are -45 dBm each. The chain gives about 21 dB at tt, more than the 17 dB budget (see the design notes).
     - sparam, gain against the incident wave at 4.6 GHz: n1 15.3 dB, n2 12.4 dB, c3 21.8 dB. pulse gain 20.35 dB against an S21 of 20.88 dB at 4.6 GHz, 0.53 dB apart. On the first cut a pulse of 0.1 mV gave no higher gain, so the gap is linear (the pulse's spectrum reaches beyond the band) and not compression. The reference of the check is therefore the same pulse passed through the S21 of the pulse bench's own run, taken as linear, with the same limit of 0.5 dB (row pulse_gain_agreement): at commit 760c1c0 the gap is 0.03 dB at tt and 0.05 dB at slow_hot, with a pulse gain of 21.34 dB against an S21 of 21.93 dB at 4.6 GHz at tt. ``make iip3`` on the schematic at tt (doc/iip3.rst, commit 5c8e96b) gives a gain within 0.6 dB of its small-signal value up to -40 dBm per tone, so the -45 dBm tones of the iip3 bench are not compressed, but 1 dB of compression near -37.5 dBm puts the upper end of the -50 to -30 dBm sweep out of the third-order region, and the products' slope of 2.60 misses 3 +/- 0.3.
   * - 4
     - The noise figure missed 5.5 dB at slow_hot and fast_hot, because the budget left out the device temperature, re, Rb2, the real rb and the real capacitance of RFIN.
     - serious
     - Q1 of 16 emitters at 0.73 mA, R1 of 420 ohm, Rb2 of 10 kohm, the bypass of the Qr2 node, Cc1 of 0.6 pF, Re2 of 50 ohm with Ce2 of 2.2 pF, and the coils retuned on the extracted core (entry 9).
     - noise, NF 3.78 dB, 5.01 dB at slow_hot and 4.54 dB at fast_hot. The shares of the noise factor by device are printed by make noise-shares on the schematic.
   * - 5
     - Shunt peaking in stage 2 could not flatten the pole of n1, so the ripple came to 3.2 to 3.6 dB at the slow corners.
     - serious
     - L1 in series with R1 peaks n1 (14 nH on the extracted core), LP of 10 nH peaks n2, and Ce2 across Re2 tilts the gain up.
     - sparam, s21_ripple_db 1.52 dB, 2.09 dB at slow_hot and 1.64 dB at slow_cold, against 2.5 dB in the plan. On the extracted core L1 from 6 to 14 nH moved the ripple at slow_hot from 2.81 to 2.19 dB and LP from 3 to 10 nH from 3.08 to 2.81 dB (design notes). The run with LP, L1 and Ce2 each moved by 30% was not made.
   * - 6
     - The RF transistors were not pure mirrors of their references. LE's DC resistance, uncompensated base currents, self-heating and a DC-coupled bench port each moved the stage currents.
     - minor
     - Qr1 has an emitter resistor equal to the DC resistance of LE, Qr2 one of 2 x Re2, and Qr3 one of 4 x each Q3 ballast. Each reference's base resistor cancels the base-current drop. Q3 is four repeated instances.
     - Every small-signal bench prints the collector currents, read from the coils. At tt: 0.739, 1.008 and 5.13 mA. Over the corners: 0.719 to 0.746, 0.937 to 1.050 and 4.77 to 5.39 mA, all within 10% of 0.73, 1.0 and 5.0 mA (rows bias_q1, bias_q2, bias_q3).
   * - 7
     - RFIN needed an external DC block. An antenna or filter that shorts RFIN to VSS at DC bypasses LE, and Ic of Q1 nearly doubles. Run on the circuit of the plan, Ic rose from 0.59 to 1.04 mA and S11 went from -18.4 to -11.2 dB at tt (1.03 mA and -9.7 dB at slow_cold).
     - serious
     - A 5 pF cap_cmim inside the input block between RFIN and the emitters, with LE on the emitter side. The benches drive RFIN with no coupling capacitor.
     - antenna, at every corner (rows dc_short_antenna_s11 and dc_short_antenna_bias). At tt: Ic of Q1 0.739 mA, S11 -14.3 dB. Worst S11 -11.6 dB at fast_cold.
   * - 8
     - The assembled core is never checked by DRC or LVS, nor extracted. A drawn core that swaps the i1 and i2 wires, leaves VDDF open between two blocks or has a spacing error between them would pass every block's own checks while the benches still simulate the correct schematic.
     - serious
     - hohband_core is drawn by layout/hohband_core.py with the five blocks as subcells and signed off as an analog cell, and every row of signoff/hohband.toml simulates its extracted netlist, with no estimated wire loads left in the schematic.
     - ``signoff run signoff/hohband_core.toml``: DRC and LVS of the whole core pass. Its fault open_vddf_input (the TopVia2 array of VDDF to R1 left out) fails LVS. A trial run with i1 and i2 swapped in the schematic failed LVS on the sizes of the PMOS outputs.
   * - 9
     - The noise figure at slow_hot was 5.34 dB on the schematic, a margin of 0.16 dB that extraction would eat.
     - serious
     - Ic1 raised to 0.73 mA with R1 of 420 ohm, Rb2 of 10 kohm, Q2 of four Nx = 1 with Re2 of 50 ohm and Ce2 of 2.2 pF, then LE, L1 and LP retuned on the extracted core (design notes list every attempt).
     - On the schematic with the bottom plates in its estimates, ``signoff run`` gave 4.97 dB at slow_hot before the core was drawn. On the extracted core, noise gives 5.01 dB at slow_hot, and noise_figure_mismatch (mean plus three sigma over 30 samples) 5.23 dB at slow_hot.
   * - 10
     - The bias does not match. The kit draws one 10% area spread per npn13G2 instance, so Q1 as two instances left a sigma of 8.9% on Ic1 and 8.7% on Ic2, and the noise figure at slow_hot spread from 5.00 to 5.89 dB.
     - serious
     - Repeated instances: Q1 of 16 and Qr1 of 16 instances of Nx = 1 in a common-centroid array, Q2 of four with two references and 50 mV of emitter degeneration. Rows bias_q1_mismatch (3% or less), bias_q2_mismatch (4% or less) and noise_figure_mismatch (5.5 dB or less at every corner).
     - sparam with 30 samples at tt: sigma over mean of Ic1 2.6% on the extracted core. Ic2 spreads by 4.6% there, because the extracted netlist holds Q2 as one instance (listed as a tool item), and by 2.8% on the schematic in ``make bias-spread``. noise_figure_mismatch 5.23 dB at slow_hot.
   * - 11
     - The bottom plates of the MIM capacitors load the RF nodes beyond the wiring estimates.
     - serious
     - Cin puts its bottom plate on RFIN, Cc2 on the base of Q3 and Cout on RFOUT. The schematic carried the remaining plates in its estimates until the core was drawn, and LE was retuned to 5 nH on the extracted core.
     - ``make wiring`` on the extracted netlist: RFIN 44.1 fF, emit 44.4 fF, n1 29.4 fF, n2 41.7 fF, c3 36.4 fF, against 52, 10, 15, 15 and 20 fF estimated (design notes).
   * - 12
     - At the crossing of slow transistors with fast passives (85 C, 1.08 V), the noise figure was 5.81 dB, above 5.5 dB.
     - serious
     - Ic1 of 0.73 mA and R1 of 420 ohm lower the shares of Q1 and R1 at every corner. R1 was not resized to its bcs value.
     - make crossings on the extracted core, recorded in doc/crossings.rst: 5.18 dB at slow transistors with fast passives at 85 C and 1.08 V, and every row held at every corner met at all six crossings.
   * - 13
     - A flat extracted netlist voids the benches, which read collector currents and noise through device names inside the core.
     - serious
     - The collector currents are read from the DC currents of L1, LP and LC outside the core, the benches probe only the core's ports, and the shares of the noise factor moved to make noise-shares on the schematic.
     - Every bench runs on the extracted core at every corner in ``signoff run``, and the test stand-ins of tests/cases carry known coil currents.
   * - 14
     - The pulse bench measured before the bias had settled, and the PMOS mirror's 35 pF gate took 250 to 350 ns to charge.
     - serious
     - The final current is taken from 600 to 700 ns and the run stops if it still moves there. The quiet window starts at the settling time. The mirror has 1 um PMOS gates and a diode at 100 uA. Row power_up holds the settling time at 200 ns or less.
     - pulse, settle_ns 124 ns (147 ns at slow_cold), power 10.24 mW, quiet window -63.1 dB.
   * - 15
     - The benches tied VSS to the ideal ground while VDD had its package. With 0.2 nH between the chip's ground and the board K was 0.29 at fast_cold, and with 0.5 nH it fell below 0 at tt, slow_cold and fast_cold with S11 up to +10.5 dB.
     - serious
     - The fixture has VDD through 1 nH and 0.5 ohm, VSS through 0.5 nH and 0.1 ohm and VSSRF through 0.3 nH and 0.1 ohm, with the supply and the antenna on the board's ground and the mixer, the reference and the trim drivers on VSS. The 8 pF of undamped decoupling moved behind the damping rsil, and Cc2 fell from 5 to 1 pF so the output stage draws little supply current below the band.
     - sparam and pulse at every corner. Packaged: K 23.3 or more (slow_cold), B1 0.0024 or more (fast_cold), quiet window -77.9 dB or lower (slow_hot). Ideal grounds: K 66.2 or more, B1 0.0023, quiet window -78.2 dB.
   * - 16
     - Ic1 hung on the DC resistance of LE, which the coil model took equal to its RF loss (14.45 ohm) and Qr1's emitter resistor copied. At 10, 7 and 4 ohm Ic1 rose to 0.806, 0.862 and 0.929 mA.
     - serious
     - The coil model has 0.4 ohm of DC resistance per nH apart from its RF loss. LE returns to VSSRF through Rdeg (28 ohm of rsil bypassed by 5 pF), Rer1 is 30 ohm, so LE's 2 ohm is a small part of either side and Rdeg tracks Rer1 over the resistor corners. The datasheet states each coil's DC resistance with its tolerance of 0.5 to 2 times and the minimum Q.
     - coil, rows le_resistance_half_bias and le_resistance_double_bias: Ic1 0.761 and 0.729 mA at tt, 0.694 to 0.788 mA over the corners. bias_q1_mismatch 2.10% over 30 samples. With every coil at a Q of 8 the noise figure at slow_hot is 5.33 dB (design notes).
   * - 17
     - RFIN had no DC path and nothing clamped the emitter node. A 4 V step with a 200 ps edge at the pad took the emitter to 2.8 to 3.0 V and n1 to -1.34 V.
     - serious
     - A 10 kohm rppd from RFIN to VSSRF, clamps of npn13G2 junctions from the emitter node to VSSRF (16 emitters for a rising edge, 4 for a falling one), and the pad protection that the core needs stated in the datasheet. A base clamp from VDDF leaked 2 uA into the base at fast_hot and was removed.
     - edge at tt, slow_hot and fast_cold: reverse emitter-base voltage of Q1 0.90 V or less (0.82 and 0.55 V at slow_cold and fast_hot, design notes). The fault missing_emitter_clamp fails edge_reverse_eb at 2.75 V. n1 falls to -1.12 to -1.16 V against -0.5 V after three attempts, and edge_n1 is on the pending list.
   * - 18
     - The binding noise figure had little margin once legal conditions stack: wire resistance in the rails of Q1, the crossing of slow transistors with fast passives at 85 C, mismatch and coils with a Q of 8.
     - serious
     - The noise figure at slow_hot is held at 5.2 dB in the packaged fixture by an own row (noise_figure_in_chip), the wire resistance of the input stage is budgeted and measured (entry 24), and make crossings records mean plus three sigma over 30 samples at the worst crossing.
     - noise at slow_hot 5.26 dB against 5.2 dB after three attempts (on the pending list, design notes), 5.20 dB before the straps of entry 24. noise_figure_mismatch 5.45 dB at slow_hot against 5.5 dB. make crossings: 5.34 dB at slow transistors with fast passives (85 C, 1.08 V), and mean plus three sigma over 30 samples there 5.55 dB, above 5.5 dB and on the pending list (doc/crossings.rst).
   * - 19
     - The datasheet's headline claimed more than the runs: 15.9 dB, -11.5 dB and 5.1 dB over process, supply and temperature, against 14.47 dB, -11.12 dB and 5.18 dB at the crossings and 5.23 dB over mismatch.
     - moderate
     - The headline gives the worst over the five corners, the crossings and mismatch, each with its source and run.
     - The headline's table gives each figure with its corner and run: S21 14.46 dB, flatness 2.45 dB, S11 -9.91 dB, noise figure 5.34 dB at the crossings, and 5.45 and 5.55 dB over mismatch at slow_hot and at the worst crossing.
   * - 20
     - The fixes first planned for entry 15 could not cure it. The package of VDD and VSS resonated with the decoupling, Q3's current returned through it and the bounce sat under the base of Q1. On the input stage's own ground the bond under the base of Q1 gave K below 0 near 20 GHz when it was 0.5 nH.
     - serious
     - VSSRF beside RFIN, through 0.3 nH and 0.1 ohm, carries Cb1, Rdeg (and so LE), the bleed and the clamps, and no substrate taps. With the clamps in place the two bonds and the capacitance between the grounds resonated above 17 GHz (K of -12.4 at tt), and 100 ohm of rsil from VSSRF to VSS damps it.
     - sparam with the ground bonds coupled by 0.3: K 2.96 or more (fast_cold), B1 0.0025, and the quiet window -77.9 dB or lower at every corner.
   * - 21
     - The noise stack of the chip's setting (package, coil model, clamp) and the step's off state would come to about 5.6 dB at slow_hot.
     - serious
     - The part without the step is shown first: the noise figure at slow_hot in the packaged fixture with the new coil model, Rdeg, the bleed and the clamps. The step's own cost comes with the step.
     - noise at slow_hot 5.20 dB before and 5.26 dB after the straps of entry 24, against a target of 5.2 dB (design notes, Noise figure in the chip). With Q2 at 2 mA (commit 760c1c0) it is 5.18 dB, and the row noise_figure_in_chip is met.
   * - 23
     - The benches first planned did not fit CI in 30 minutes, because the transient benches stepped 10 ps for 770 ns on the extracted core.
     - serious
     - pulse takes steps of up to 150 ps, and under 6 ps only from 746 to 756 ns around the pulse. The edge bench starts from the operating point. Every row stays on the capacitance extraction, and make resistance records the run with resistance outside CI.
     - .ci/run on a clean clone beside the shared folder took 17 minutes 8 seconds on this machine (8 cores) at commit 743185c.
   * - 24
     - Wire resistance moved the bias and the noise: the core extracted with resistance as well gave Ic1 of 0.823 mA at tt and a noise figure of 5.53 dB at slow_hot.
     - serious
     - make wiring-budget measures the resistance of the Q1 and Qr1 paths on the drawn metal and holds it to a budget in make test. The Q1 rails are stacked to Metal5 and to TopMetal1 at both ends with a strap back to Cin, and the reference rails and the base bus carry more metal. make resistance records sparam and noise with resistance at tt and slow_hot.
     - make wiring-budget: Q1 emitters 0.47 ohm in parallel (0.5), bases 0.93 ohm (1), emitter balance 0.67 ohm (1). make resistance (doc/resistance.rst): Ic1 0.781 and 0.751 mA at tt and slow_hot, every in-band row met but the noise figure, 5.87 dB at slow_hot, where the extraction puts every base of Q1 at the far end of Rb1 (design notes, on the pending list).
   * - 25
     - The switch's off state puts far more than 5 fF on n1. With the coupling cap of 1.93 pF, n1 sees 23.5 fF (the NMOS 7.9 fF, the bottom plate 9.1 fF, wiring 2 fF, the rest from the rppd), and with 0.93 pF 18.7 fF, since the coupling cap is much larger than the switch node's capacitance and n1 sees nearly all of the latter. The full-gain noise figure at slow_hot on the extracted core rises from 5.18 dB to 5.53 and 5.46 dB, S21 at 4.6 GHz falls by 1.18 dB and the flatness there rises from 2.45 to 2.89 dB. A wider switch is worse (30.0 fF for 24 um). About 0.38 dB per 25 fF holds.
     - serious
     - None yet. The planned step cannot meet the 0.1 dB off-state cost, and its cost would take the mismatch noise row at slow_hot above 5.5 dB. Trials with less capacitance on n1 (design notes, Gain step trials) met the 0.1 dB only with a step of 4.9 to 7.8 dB. A step in three parts (a switch in series with Ce2, a shunt on n2 and 2 um on n1) holds 12.00 to 13.50 dB at every corner for 0.106 dB, 5.28 dB at slow_hot. None met both, and the step stays on the pending list.
     - review runs, noise at slow_hot on the extracted core with and without the trial step. To be covered by the step's own row on the off-state cost and by noise_figure_in_chip.
   * - 26
     - The step spreads more than +/-2 dB over the corners. With 1.93 pF it is 10.21 dB at slow_hot, 11.41 at slow_cold, 13.21 at tt, 13.75 at fast_hot and 15.15 dB at fast_cold, because the channel runs from 45.5 to 77.8 ohm. A 9 um switch gives 8.27 to 13.22 dB. With 0.93 pF (-37 ohm at 4.6 GHz) the spread narrows to 10.19 to 13.97 dB, with 0.19 and 0.03 dB to spare.
     - serious
     - The coupling cap is a sized part of the step, near 0.9 pF, and the step is checked at the five corners and the crossings.
     - review runs, sparam in both modes at the five corners and two crossings. To be covered by the step row at every corner.
   * - 27
     - An NMOS with its gate on GAIN gives the low gain when GAIN is high (S21 7.44 dB with GAIN at VDD and 20.65 dB with GAIN at 0 V at tt), the opposite of the pin's definition, and the block has no logic to invert it.
     - serious
     - The switch's gate goes to VDD and its source to a node that GAIN drives through an rppd and a cap_cmim bypasses, so GAIN high turns it off without an inverter. In trials this settled within 0.07 dB 50 ns after each GAIN edge at tt (design notes, Gain step trials).
     - review run, sparam at tt with each GAIN level. To be covered by the step row, which takes GAIN high as the full gain.
   * - 28
     - The edge bench stopped converging with the trial step on n1: timestep too small at 6.2 ns at tt in a clamp transistor, and at 13.2 ns at fast_cold even with a 2 ps step.
     - moderate
     - The edge bench must run at its three corners with the step in place before the step lands.
     - review runs of the edge bench with the trial step. To be covered by edge_reverse_eb and edge_n1, which fail when the bench cannot run.
   * - 29
     - A schematic check understates the off-state cost. Without wire loads the trial step costs 0.096 dB at slow_hot (4.78 to 4.88 dB), and with the extracted wire loads on the pins 0.326 dB (5.14 to 5.46 dB).
     - moderate
     - The off-state cost is taken on the extracted core only.
     - review runs, noise at slow_hot on the schematic with and without wire loads.
   * - 30
     - The 4 V pad edges reach the switch node through n1. In full gain it swings from -0.92 to -1.00 V (the drain junction conducts) up to 1.28 to 1.52 V, above the 1.32 V that an lv device may see across drain and gate, and decays with a time constant of about 105 ns through the rppd.
     - minor
     - The hold resistor and the switch node's stress are sized with the step, and the edge bench prints the switch node.
     - review runs of the edge bench with the trial step.
   * - 31
     - Entry 17's edge figures came from 5 ps gear steps, which do not settle the peak: 1.03 V at slow_hot with 0.5 ps steps.
     - moderate
     - None; the specification sets no junction rating, so the row is pending.
     - design notes.

The same review found these cases held with the trial step: K above 12 and B1 above 0.0023 in low gain at every corner in the three ground settings, down to 0.1 GHz; a low-gain noise figure of 9.45 to 11.95 dB; a low-gain S11 of -8.47 dB or less and flatness of 1.04 dB or less (with 1.93 pF); a low-gain intercept of -9.24 dBm at tt with -40 dBm tones and 0.11 dB of compression at -25 dBm; the pulse gain within 0.006 dB of its settled value 50 ns after GAIN changes in either direction at tt, slow_hot and fast_cold, with glitches of 17 to 32 mV at RFOUT on each GAIN edge, which no row covers.

