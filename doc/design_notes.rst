Design notes
============

Each note records a design failure met on the way, with its cause and the fix. The figures are from the runs in which each failure was met, on the schematic. The first two notes come from a scratch testbench of the whole chain with ideal bias currents in place of hohband_bias and a first output stage, the notes on the output stage and the mirror from each block's own testbench, and the others from the project's benches run one corner at a time with ``signoff sim``. The figures of the finished circuit are in the README, from ``signoff run``.

Circuit
-------

Noise of the gain stage's bias feed
   The first cut gave a noise figure of 5.2 to 5.4 dB at tt. The node of the reference Qr2 was not bypassed, so the noise of Rbr2 and of Qr2 reached the base of Q2 through Rb2 and took 0.24 of the noise factor. A 2.4 pF cap_cmim now bypasses that node. R1 was also raised from 400 to 500 ohm, which lowers its share from 4 Rs / R1 = 0.5 to 0.4 and leaves Vcb of Q1 near -0.2 V at slow_cold.

Noise figure above the limit at the hot corners
   With a 122 fF Cc1 and a 216 fF Ce2 the noise figure was 5.75 to 6.3 dB at slow_hot and fast_hot. Cc1 formed a capacitive divider with the input of Q2, and Re2 was barely bypassed in the band, so stages 2 and 3 took 1.2 to 1.8 of the noise factor at slow_hot. Cc1 is now 0.6 pF and Ce2 1.84 pF. In the scratch chain the noise figure came to 5.25 dB at slow_hot and 5.30 dB at fast_hot, and the ripple of S21 at tt fell from 1.85 to 0.8 dB. The finished circuit gives 5.34 and 5.08 dB in ``signoff run``. The gain rose to about 20 dB at tt, above the 17 dB of the plan. The high-pass of Cc1 with Rb2 now sits near 53 MHz instead of 0.5 GHz. The supply bench in ``signoff run`` still shows -19 dB at slow_cold against the -15 dB limit.

Bias of Q1 moved by an antenna with a DC path
   In a variant of the sparam bench with the source connected straight to RFIN and a 1 uH shunt for an antenna or filter that is a DC short, Ic of Q1 rose from 0.59 to 1.04 mA at tt (1.03 mA at slow_cold) and S11 degraded from -18.4 to -11.2 dB at tt (-9.7 dB at slow_cold). The short bypassed LE and the emitter fell to 0 V. A 5 pF cap_cmim (Cin) now blocks DC between RFIN and the emitters, and LE sits on the emitter side. LE was retuned from 10 to 6 nH for the lowest noise figure with S11 under -15 dB, and the emitter resistor of Qr1 follows the DC resistance of LE (8 x 17.3 ohm). The benches now drive RFIN without a coupling capacitor, and the antenna bench holds the case at every corner.

Transimpedance of the output stage twice too high
   With the emitters of Q3 on VSS, 5 mA gave about 210 ohm of transimpedance at a 30 ohm input resistance, because gm times 50 ohm is about 9.5. Each of the four Q3 instances now has a 20 ohm rsil in its emitter (4.9 ohm in all), and Qr3 has 78 ohm, so the 1:16 mirror still matches. The stage gives about 80 ohm at tt.

Corner spread of the output stage
   With Rfb in rsil the transimpedance ran from 66 to 92 ohm and the input resistance from 22 to 48 ohm over the corners, because rsil spreads 14% over process and has a tempco of +3100 ppm/K. Rfb, Rb3 and Rbr are now rppd.

Base current of the output stage
   With Rbr at exactly 16 x Rb3 the base-current drops matched, but the base currents of Q3 and Qr3 were still taken from i3, which cost 5% of Ic at a beta of 300. Rbr is now 2.7 kohm larger than 16 x Rb3. The extra drop of the reference's base current raises the bias of Q3 by about 17 / beta, which cancels that loss to first order.

Drain voltages of the trim mirror
   The first NMOS mirror had the switches alone in its legs, so the leg drains sat near 0.75 V against 0.36 V in the input diode. The drain sensitivity of the lv NMOS gave +10% at tt and +17% at the fast corners. Cascodes biased from IBIAS now hold every mirror drain at the same 0.2 to 0.3 V, with an always-on replica switch in the input branch and in the 12-unit leg.

Headroom of the PMOS outputs
   With a plain PMOS diode its drain sat near 0.5 V while the outputs had 0.19 V of headroom at slow_cold, which gave -3.5 to -4.6%. A 3.2 kohm rppd in the diode moves its drain to about 0.3 V, the middle of the outputs' range. Since the diode runs at 100 uA the rppd is 1.6 kohm. A series PMOS in the diode could not do the same in weak inversion without a width hundreds of times larger.

Power-up settling
   In ``signoff run`` the pulse bench shows the supply current settling to 1% in 234 to 261 ns after the 100 ns supply ramp. The PMOS mirror's gate node carries about 35 pF and is charged from 50 uA. In the mirror's own testbench, when the reference current was applied before VDD rose, IBIAS went to 5 V through the bench's 1 Mohm and i3 overshot for about 200 ns. The benches ramp the reference with VDD. Those settling times were measured against the supply current from 300 to 400 ns, before the bias had settled (6.40 mA at tt against 7.32 mA after 700 ns), and the pulse bench now takes the final current from 600 to 700 ns, which gives 342 to 408 ns.

Margins and matching
--------------------

The notes in this section come from ``signoff sim`` of the sparam, noise and pulse benches, one corner at a time on the schematic, with the bottom plates of Cin and Cout in the wiring estimates of RFIN and RFOUT. Figures at slow_hot are the noise figure's worst point of the band, which is 6.1 GHz in every case below.

Spread of the stage currents
   Over 30 mismatch samples at tt the first cut gave a sigma of 8.9% on Ic1 and 8.7% on Ic2. The kit draws one area factor per npn13G2 instance, with a sigma of 10% whatever its Nx, so Q1 as two instances of Nx = 8 could not average it. Q1 became 16 instances of Nx = 1 with eight reference instances of Nx = 1 among them at the same current density (i1 of 362.5 uA, a ratio of 1 to 2). Q2 became four instances with two references (i2 of 500 uA), and Re2 was raised from 34 to 50 ohm, so its 50 mV of DC drop reduces the effect of the area spread on Ic2 to about a third. On the schematic, sigma over mean was then 2.7% for Ic1 and 2.4% for Ic2 over 30 samples at tt (rows bias_q1_mismatch and bias_q2_mismatch). The extracted core later gave 3.2% on Ic1, see the next section.

Noise figure margin at slow_hot
   The first cut gave 5.34 dB at slow_hot, and the target before drawing is 5.0 dB. Each attempt is listed with its result at slow_hot.

   #. Q1 as 16 instances of Nx = 1 in place of two of Nx = 8 gave 5.34 dB, so the change for matching costs no noise.
   #. Q2 as eight instances of Nx = 1 cut its rb and its share from 0.27 to 0.22, but the noise figure stayed at 5.35 dB and the ripple of S21 rose from 2.33 to 2.87 dB. A probe of the admittance of n1 showed 131 fF, of which 57 fF is Q1 and 55 fF is the input of Q2 through Cc1, so the pole of R1 with n1 sits near 3 GHz and a larger Q2 lowers it further. Adding the bottom plate of Cin (31.5 fF) to RFIN and that of Cout (17.2 fF) to RFOUT then gave 5.39 dB. Q2 went back to four emitters in the last attempt.
   #. Ic1 was raised from 0.6 to 0.73 mA with R1 lowered from 500 to 420 ohm, which keeps the DC drop near 0.31 V and Vcb of Q1 at -0.14 V at slow_cold. The collector-noise share of Q1 falls as 1 / (2 gm Rs), while the share of R1 stays near its minimum. The noise figure fell to 5.07 dB and the ripple to 2.47 dB. S11 at fast_cold rose from -14.5 to -11.5 dB, because 1/gm is now 30 ohm there.
   #. Rb2 raised from 5 to 10 kohm gave 5.04 dB. A smaller Ce2 flattens the band but costs noise (5.11 dB with 30 um sides, 5.21 dB with 26 um), and a larger one does the reverse. L1 from 1.5 to 6 nH gave 0.06 dB, little because the input of Q2 and not the R1 branch dominates the admittance of n1. LE of 8 nH lowered Ic1 by 9%, because its DC resistance is no longer copied in the emitter of Qr1.
   #. With Q2 as four instances, Re2 of 50 ohm, Ce2 of 38 um sides and L1 of 6 nH, the noise figure is 4.98 dB at slow_hot, the ripple 2.40 dB, and mean plus three sigma over 30 samples at slow_hot 5.15 dB.

Slow start of the bias
   The pulse bench took the supply current at 300 to 400 ns, while at tt it still rose until about 480 ns. The PMOS mirror's gate carried about 35 pF of 2 um gates and was charged through the diode's 50 uA, and the NMOS cascodes put about 8 pF of 2 um gates on IBIAS. The PMOS devices now have 1 um gates, the cascodes 0.5 um gates, and each leg unit of the NMOS mirror is two input fingers, so the PMOS diode runs at 100 uA. The supply current then settles to 1% of its final value 109 ns after the ramp at tt, 135 ns at slow_cold and 92 ns at fast_cold. Note that the larger i1 and i2 took the PMOS widths back up. With i1 of 725 uA the PMOS gates add up to 3,275 um of 1 um width, and on the extracted core the supply current settles 124 ns after the ramp at tt and 147 ns at slow_cold, the slowest corner (row power_up).

Extracted core
--------------

The notes in this section come from ``signoff sim`` and ``signoff run`` of signoff/hohband.toml once hohband_core was drawn, so every bench ran on the extracted core (capacitance only) with the coils around it.

Noise figure and flatness after extraction
   The first run on the extracted core gave a noise figure of 5.67 dB and a ripple of S21 of 3.08 dB at slow_hot, against 5.5 and 3 dB. The drawn wiring is well above the schematic's estimates on the emitter node, n1 and n2 (table below), and the gain at 6.1 GHz fell. The coils outside the core were retuned on the extracted netlist at slow_hot. LP from 3 to 10 nH gave 5.55 dB and 2.81 dB, because n2 carries 42 fF of wiring and the top plate of Cc2. L1 from 6 to 14 nH then gave 5.01 dB and 2.19 dB (18 nH gave 4.95 dB but 2.94 dB of ripple). LE from 6 to 5 nH, with the emitter resistor of Qr1 following its DC resistance, gave 5.01 dB, 2.09 dB and S11 1.2 dB lower. LE of 4 nH gave 5.22 dB. With the wiring now drawn, L1 peaks n1 where on the schematic it had little effect.

Spread of Ic1 on the extracted core
   With eight references, sigma over mean of Ic1 was 3.18% over 30 samples at tt on the extracted core, above the 3% row, against 2.7% on the schematic. A run with ideal current sources in place of hohband_bias gave 2.3% on the schematic, so the HBTs take most of the spread and the PMOS mirror about 1.6%. NMOS mirror gates of 8 um in place of 4 um changed nothing, so the NMOS side is not the cause. Qr1 is now 16 instances at the density of Q1 (i1 of 725 uA, 0.44 mW more), drawn as the outer rows of an 8 x 4 array with Q1 in the middle rows. Sigma over mean of Ic1 is now 1.9% on the schematic and 2.6% on the extracted core, where the PMOS mirror is simulated finger by finger.

Q2 merged in the extracted netlist
   The extracted netlist that signoff simulates holds Q2 as one npn13g2 with nx = 4, although it is drawn as four instances, LVS matches four, and ``signoff extract`` of hohband_gain alone writes four. One instance draws one area factor, so Ic2 spreads by 4.6% over 30 samples on the extracted core, above the 4% row, against 2.4 to 2.8% on the schematic, which has the four instances. Q1, Qr1 and Qr2 keep their instances in the same netlist. The row bias_q2_mismatch is listed as a tool item, and ``make bias-spread`` holds it on the schematic in ``make test``.

Wiring of the drawn core
   The wiring capacitance of the RF nets, summed by ``make wiring`` from the extracted netlist of ``signoff run signoff/hohband.toml``, is given below beside the estimates that the schematic carried before the core was drawn. The estimates of RFIN and RFOUT include the bottom plates of Cin and Cout. Each figure counts every capacitor on the net, including those to other signal nets.

   ======  ==============  ==============  ==============
   net     estimate (fF)   extracted (fF)  in the chip (fF)
   ======  ==============  ==============  ==============
   RFIN    52              44.1            44.5
   emit    10              44.4            84.0
   n1      15              29.4            29.8
   n2      15              41.7            32.5
   c3      20              36.4            35.9
   RFOUT   32              32.6            32.6
   ======  ==============  ==============  ==============

   The extracted column is the core before the chip's setting, as this note gave it at commit 3ffb217, and the last column the core of commit 524f9b5, with the clamps, the straps of the wiring budget and Cc2 of 1 pF. About 15 fF of the emitter node was to the base of Q1, which is grounded by Cb1, and 8 fF the fringe of Cin's top plate. The clamps' wiring adds 11 fF to VSSRF and the straps 17 fF, mostly to the base of Q1 (see Capacitance of the straps). The core is 300 x 364 um (109,200 um2), of which the cap_cmim plates take 40,100 um2 (37%). The row of Cdeg, the clamps, Rdeg, the bleed and the tie above Cin and Cb1 made it 64 um taller than the plan's 300 x 300 um.

Resistance of the input stage's wiring
   The sign-off extracts capacitance only. The core extracted with resistance as well gave Ic1 of 0.823 mA at tt against 0.739 mA, and a noise figure 0.5 dB higher at slow_hot, because the emitter and base paths of Qr1 carry resistance that their copies on the side of Q1 do not, and the rails of the Q1 array add to rb and re. ``make wiring-budget``, run by ``make test``, measures the drawn wiring of the input stage on build/gds/hohband_core.gds and holds it to the budget below.

   Q1 is every npn13G2 with its emitter on the emit pin and its base apart from its collector, which leaves out the clamps. Qr1 has its collector on the far end of Rb1. Cb1, Rb1, Rbr1, Rer1 and Rdeg are found by the nets their terminals share with these, and the pins by their labels. Each figure is the resistance of the drawn metal and vias between two terminals or groups of terminals, solved by finite volumes with the PDK's typical sheet and via resistances. Device terminals and pins are equipotential. The Q1 side of the emitter balance counts the emitters to the emit pin, the ret pin to Rdeg and Rdeg to the vssrf pin, since LE lies outside the core between emit and ret. A device, pin or net that is not found fails the target, as does a count of Q1 or Qr1 other than 16.

   The drawn figures below are those of ``make wiring-budget`` on the core as drawn by the layout script of the same commit as this note.

   ==========================================================  ===============  ======================================
   figure                                                      budget (ohm)     drawn (ohm)
   ==========================================================  ===============  ======================================
   each Q1 emitter to the emit pin                             4 or less        1.40 to 1.66
   the 16 Q1 emitters in parallel to the emit pin              0.5 or less      0.47
   each Q1 base to the top plate of Cb1                        8 or less        1.07 to 2.53
   the 16 Q1 bases in parallel to the top plate of Cb1         1 or less        0.93
   Q1 side less Qr1 side of the emitter return                 1 or less        0.67 (2.03 against 2.70)
   Q1 bases to Rb1 less Qr1 bases to Rbr1, each in parallel    200 or less      0.04 (1.64 against 1.60)
   ==========================================================  ===============  ======================================

   The Q1 side of the emitter return is the 16 emitters in parallel to the emit pin (0.47 ohm), the ret pin to Rdeg (1.05 ohm) and Rdeg to the vssrf pin (0.51 ohm). The Qr1 side is the 16 reference emitters in parallel to Rer1 (1.77 ohm) and Rer1 to the vss pin (0.93 ohm).

   The first drawing of the new input stage had the emitters at 1.47 ohm in parallel and up to 5.20 ohm each, the bases at 1.09 ohm in parallel, and 1.2 ohm of imbalance, because the Metal3 rails of the Q1 array were about 2.8 ohm from end to end and fed Cin from one end through a 3 um Metal4 column. Each Q1 emitter rail is now stacked from Metal3 to Metal5 and up to TopMetal1 over 10 um at each end, the right ends join a TopMetal1 strap back to Cin's top plate above the array, each reference emitter rail is strapped on Metal3 and Metal4 into the remit column, the base bus carries Metal3 as well, and Rer1's top contact has Via1 across its whole width. The budget is held with typical figures. The PDK's extraction rules for Magic give Via1 to Via4 20 ohm per cut in the high-resistance corner, where the figures rise by 1.5 to 2 times.

Metal5 of VSSRF
   The first drawing of the new input stage joined the bottom plates of Cb1 and Cdeg to the clamps and the vssrf pin with one Metal5 sheet 65 um wide, and the kit's DRC refused it (Slt.c.M5, Metal5 wider than 30 um needs slits). The sheet became three strips under 30 um that form a ring around the clamps and resistors, and DRC passes.

Capacitance of the straps
   The straps load the emitter node, which the sign-off's extraction sees while it leaves out the resistance they remove. The emitter node carried 67.0 fF of extracted wiring before the straps and the noise figure at slow_hot was 5.20 dB (``signoff run signoff/hohband.toml``). A first strapping with TopMetal1 along the whole of both Q1 rails and Metal3 on the base rails, 0.32 um from the emitter rails, took it to 94.5 fF, 32.4 fF of it to the base, and the noise figure to 5.27 dB. Without the base straps (the base bus alone carries Metal3, 0.93 ohm in parallel), with TopMetal1 only at the rail ends, and with VSSRF's Metal5 moved off the clamps' emitter column, the node carries 84.0 fF and the noise figure is 5.26 dB (``signoff sim signoff/hohband.toml noise --corner slow_hot``). Retuning LE for the added capacitance did not recover it (next section).

The chip around the block
-------------------------

The notes in this section come from ``signoff sim signoff/hohband.toml BENCH --corner CORNER --schematic --samples 0`` with the benches in the packaged fixture (VDD through 1 nH and 0.5 ohm, VSS through 0.5 nH and 0.1 ohm, VSSRF through 0.3 nH and 0.1 ohm), each variant applied to the cells for its run, unless a note says otherwise.

Ground bonds coupled by 0.3
   With the input stage on its own ground, K stayed at 6.0 or more at every corner, but with the two ground bonds coupled by 0.3 it fell to 0.54 at fast_cold and 0.97 at slow_cold, with S11 of +0.59 dB at 0.72 GHz. An AC run at fast_cold showed the VSS bond carrying 30 times the input current at 0.7 GHz, as much as the package of VDD. The output stage draws its signal current from VDD through LC, the package of VDD and VSS resonates with the decoupling there, and the mutual inductance of 0.12 nH puts that current under the base of Q1. With an ideal VDD the fault stayed (K of 0.62), with an ideal VSS bond it went (K of 22). The 8 pF of undamped decoupling were moved behind the damping rsil with the rest (K of 0.72), and Cc2 fell from 5 to 1 pF, which cuts the drive of the output stage below the band while moving S21 in the band by less than 0.1 dB (K of 0.88 with 1.5 pF alone, 1.96 with 1 pF and the damping). The return of LE through Rdeg and Cdeg (next note) raised it to 2.6.

Bias against the DC resistance of LE
   The coil model now has 0.4 ohm of DC resistance per nH, 2 ohm for LE, apart from the RF loss that sets its Q. With Rer1 cut to 2 ohm to copy it, the area spread of the HBTs lost the 10 mV of degeneration that the old model's 14.45 ohm had given, and sigma over mean of Ic1 over 30 samples at tt rose from 1.9% to 2.9%. LE now returns to VSSRF through Rdeg, 28 ohm of rsil bypassed by 5 pF, and Rer1 is 30 ohm, so both sides drop about 20 mV, Rdeg tracks Rer1 over the resistor corners, and LE's own resistance is a small part of either. A spread estimated from 30 samples is itself uncertain by about 13%, so the designs were compared over 100 samples at tt: 2.55% for the circuit before the change and 2.33% with Rdeg (``--samples 100``). Ic1 is 0.761 and 0.729 mA at tt with LE at 0.5 and 2 times (coil bench), and the noise figure at slow_hot rose by 0.03 dB from Rdeg's own noise.

Bond resonance above 17 GHz
   With the emitter clamps and a base clamp in place, K fell to -12.4 at tt, -14.1 at slow_hot and -8.2 at fast_cold near 20 GHz, with S11 up to +11.5 dB at slow_cold, and in a transient from the operating point a small kick behind a 50 ohm source with 0.5 pF on the pad left a 19.2 GHz oscillation at tt. In a copy of the sparam bench swept to 40 GHz, K without the clamps was still -16 to -18 between 20 and 40 GHz. The two ground bonds and the capacitance between the two grounds on chip (Cb1's bottom plate, the clamps, the windings of LE) form a resonant loop above 17 GHz, and the 0.3 nH of it under the base of Q1 gives the common-base stage a negative input resistance there. A base damper of 5 ohm and 1 pF to VSS restored K but took S11 to -6.3 dB at fast_cold, and a series RC between the grounds did the same. A plain resistor between VSSRF and VSS damps the loop: in the same sweep 5 ohm gave K of 2.9 up to 40 GHz but cost 1 dB of S11, 20 ohm gave 10, and 100 ohm gave 25 or more up to 40 GHz in the packaged fixture and 2.7 or more with the bonds coupled, with S11 within 0.2 dB and the noise figure within 0.01 dB of the circuit without it. The tie is 100 ohm.

Leakage of the base clamp
   A clamp of npn13G2 junctions from VDDF to the base of Q1 kept the base from being pulled down by a falling edge, but at fast_hot its junction sits 0.53 V forward and fed 2.0 uA into a base that draws 0.78 uA, so Ic1 rose to 0.826 mA against 0.803 mA (bias_q1 and dc_short_antenna_bias). The clamp was removed, and the rising-edge clamp of the emitter grew from 8 to 16 emitters, which held the reverse emitter-base voltage of Q1 at 0.90 V or less at the five corners in the edge bench's 5 ps steps, which do not settle it (see Edges on the drawn core).

Collector of Q1 on a falling edge
   The edge bench's row edge_n1 asks n1 to stay at -0.5 V or above during 4 V edges with 200 ps edges from 5 ohm at the pad. On a falling edge the base of Q1 sits at about 0.77 V, so Q1's emitter-base junction conducts before any junction from VSSRF can, Q1 saturates, and n1 follows the emitter down until the collector-substrate junction clamps it. Each attempt is listed with the lowest n1 at tt, slow_hot and fast_cold.

   #. Emitter clamps of 4 + 4 and then 8 + 4 emitters: -1.02 to -1.06 V.
   #. The base clamp from VDDF (see above), and Cb1 of 10 pF in place of 5 pF: -0.97 to -1.04 V.
   #. A clamp from VDDF to n1 of 4 emitters: -0.65 to -0.75 V, for 0.04 dB of noise figure at slow_hot; of 8 emitters: -0.55 to -0.69 V, for 0.08 dB.

   None meets the row, and each emitter on n1 costs noise figure, so the circuit has none. With the clamps as built, edges of 1 V keep n1 at -0.47 V or above at the three corners, 1.5 V gives -0.65 V and 2 V gives -0.79 V. The datasheet states the pad clamp that the core needs, and the row stays on the pending list.

Edges on the drawn core
   The edge bench integrates with gear at 5 ps steps, which do not settle the peak reverse emitter-base voltage of Q1: edge_reverse_eb passes in the sign-off run, but the row fails at slow_hot once the time step is 0.5 ps or less. On the extracted core of commit 108997d the peak at slow_hot is 1.03 V with 0.5 ps trapezoidal steps, above 1.0 V for 64 ps, and 0.89 V at tt (``signoff sim`` with a copy of the edge bench that sets ``.option method=trap`` and ``.tran 0.5p 24n 0 0.5p``, ``--corner slow_hot,tt --samples 0``). The peak comes on the rising edge that ends the negative pulse. In ngspice runs of the same slow_hot deck at each step, the emitter sits at its clamp level (1.19 V and 1.21 V) at the peak, and what the step moves is the base: the negative pulse forward-biases Q1's emitter-base junction and pulls the base down through Cb1, and just before the rising edge the base has recovered to 0.08 V with 0.5 ps steps against 0.21 V with 5 ps. The row is on the pending list. The specification sets no edge row and no junction rating, so the circuit stays as it is. On the same edges n1 falls to -1.14, -1.16, -1.12, -1.21 and -1.04 V at tt, slow_hot, fast_cold, slow_cold and fast_hot (``signoff sim signoff/hohband.toml edge --corner tt,slow_hot,fast_cold,slow_cold,fast_hot --samples 0`` on the layout of commit 524f9b5), and -1.16 V at slow_hot with 0.5 ps steps. The rows take tt, slow_hot and fast_cold.

Noise figure in the chip
   The row noise_figure_in_chip holds the noise figure at slow_hot in the packaged fixture at 5.2 dB, a margin below the specification's 5.5 dB. The drawn core with the package, the new coil model, Rdeg, the bleed and the clamps gave 5.20 dB before the straps of the wiring budget and 5.27 dB after the first strapping. Each attempt below is on the extracted core at slow_hot, with ``signoff sim signoff/hohband.toml noise --corner slow_hot --samples 0`` on the variant; the layout of commit 524f9b5 is the third.

   #. LE of 4.0, 4.3 and 4.6 nH in place of 5 nH, for the 27 fF that the first strapping added to the emitter node: 5.29, 5.26 and 5.26 dB. S11 at fast_cold stayed at -10.0 dB.
   #. The base straps left out: 5.25 dB, with the Q1 bases at 0.93 ohm in parallel.
   #. TopMetal1 only at the rail ends with a strap back to Cin above the array, and VSSRF's Metal5 moved off the clamps' emitter column: 5.26 dB, with every wiring budget held (see Capacitance of the straps).

   None meets the row, and the straps that the wiring budget needs cost about 0.05 dB in a run that sees their capacitance and not the resistance they remove. The row stays on the pending list. ``make resistance`` records the noise figure on the core extracted with resistance as well.

   With every coil at a Q of 8 in place of 10, the noise figure at slow_hot is 5.33 dB and at tt 3.94 dB (``signoff sim signoff/hohband.toml noise --corner slow_hot,tt --samples 0`` on the layout of commit 524f9b5, with q=8 as the coil model's default).

Wire resistance record
   ``make resistance`` at commit 524f9b5 (doc/resistance.rst) meets the bias rows and every in-band row but the noise figure, 5.87 dB at slow_hot against 5.5 dB. A .noise run at 6.1 GHz on the same netlist at slow_hot gives 11% of the output noise to wire resistors, 6.9% of it to one resistor of 9.4 ohm on the base net of Q1 and 1.4% to one of 11.5 ohm on the base net of Q2. In that netlist every npn13G2 terminal of a net sits on one node, which Magic's resistance extraction puts where Rb1 (and Rb2) meets the net, so the whole base wiring from Rb1 to Cb1 lies in series with every base of Q1, although its far part carries only the base current. The drawn metal gives 1.07 to 2.53 ohm from each base to Cb1 (``make wiring-budget``). Metal3 on the base rails and a via stack on the base bus three times taller moved the noise figure by under 0.02 dB in that extraction (``signoff sim sweeps/resistance.toml noise --corner slow_hot --samples 0`` on each variant). In the same netlist with that resistor and its twin on the base net of Q2 set to 1 ohm, about the drawn figure, the noise figure at slow_hot is 5.46 dB (ngspice on the record's own deck). The record therefore overstates the base resistance of Q1 and Q2, and the rest of the wiring costs about 0.2 dB over the run with capacitance only.

Linearity of the full-gain mode
-------------------------------

The notes in this section come from scratch copies of the cells, simulated with ``signoff sim`` through a copy of signoff/hohband.toml whose ``schematic`` key points at them, on the schematic in the packaged fixture, unless a note names the extracted core. The cells of commit 0c11958 give an intercept of -23.94 dBm at tt, a noise figure of 4.78 dB and a flatness of 1.49 dB at slow_hot, and 1.14 dB of compression at -32 dBm at tt on the schematic.

Q2 at 2 mA with one reference
   The mirror's output for Q2 stays at 0.5 mA, and Qr2 becomes one instance at the density of the four instances of Q2 (1:4), because a second output of 0.5 mA would need 40 more PMOS units and a fourth row in the bias block. With 4 ohm of the emitter resistance unbypassed and 50 mV of DC drop, the intercept at tt rose to -20.30 dBm, but the spread of Ic2 over 30 mismatch samples at tt was 4.04% against 4%, since one reference instance carries its full 10% area spread. The emitter's DC drop is now 62 mV (8 ohm unbypassed and 23 ohm bypassed), which gives 3.70% and leaves the PMOS output for i2 0.105 V of headroom at slow_cold (0.149 V before).

Tilt from a low R2
   R2 of 54 ohm, which lowers the 20 MHz products that the output stage mixes back onto the tones, tilted the band down. The flatness at slow_hot rose from 1.49 to 1.95 dB (22.48 dB at 3.1 GHz, 20.53 dB at 6.1 GHz), while a larger LP of 12 and 14 nH moved it by under 0.1 dB. With R2 of 108 ohm, which drops about as much at 2 mA as 216 ohm did at 1 mA, the flatness is 1.47 dB and the intercept -19.52 dBm against -19.49 dBm with 54 ohm.

Unbypassed resistance and noise
   12 ohm unbypassed (19 ohm bypassed) gave -18.62 dBm at tt, but 4.80 dB at slow_hot and a flatness of 2.02 dB there. 8 ohm gives -19.52 dBm and 4.78 dB, the noise figure of the cells before the change.

On the extracted core
   The drawn change gives an intercept of -16.78 dBm at tt, 0.25 dB of compression at -32 dBm at tt, 11.37 mW at tt and a noise figure of 5.18 dB at slow_hot, against 5.26 dB before (``signoff sim signoff/hohband.toml iip3 compression pulse --corner tt --samples 0`` and ``signoff sim signoff/hohband.toml noise --corner slow_hot --samples 0``). Ic2 runs from 1.77 mA at slow_cold to 1.98 mA at fast_cold, so bias_q2 is 1.9 mA within 10%.

Decimal slip in Ce2 after the change
   With 8 ohm of Q2's degeneration always in place, a Ce2 of 3.8 um square costs the extracted core only about 2.8 dB of gain at slow_hot, and the model's S21 there stays at 13.62 dB, above the 12 dB of model_s21_min. The band tilts down instead, to a model flatness of 3.47 dB, and the model's noise figure rises to 5.83 dB (``signoff sim signoff/hohband.toml model --corner slow_hot --samples 0`` on a copy with the fault's patch). The fault is therefore caught by model_s21_flatness.

Step and tolerance of the compression bench
   With ngspice's default reltol, the compression at -32 dBm moved by up to 0.017 dB between time steps of 1.25 to 10 ps. With reltol of 1e-4, 5 ps is within 0.001 dB of 1.25 ps at no extra cost, so the bench uses both. Its window opens 25 ns after the tone starts, when the bias shift that the tone rectifies has settled to within 0.01 dB. The sweep opens its window at 40 ns, since at -22.5 dBm a window opening at 25 ns was still 0.033 dB off.

Gain step trials
----------------

The notes in this section come from ``signoff sim`` of trial configurations on the extracted core of commit 760c1c0 (Q2 at 2 mA), with a trial step outside the core on the n1 coil pin (and on n2 where named), 2 fF of wiring on each switch node, and GAIN driven from VSS through 1 kohm. Without a step the noise figure at slow_hot is 5.18 dB and the flatness there 2.45 dB. The step is not built, because no trial met both the step of 10 to 14 dB at every corner and an off-state cost of 0.1 dB at slow_hot.

Capacitance of the off state
   Capacitance on n1 costs about 0.014 dB of noise figure per fF at slow_hot (3, 6 and 12 fF of plain capacitance gave 0.042, 0.084 and 0.17 dB), so 0.1 dB allows about 7 fF, wiring included. A 12 um sg13_lv NMOS measures 45 to 77 ohm from fast_cold to slow_hot and 7.9 fF off, and most of that is overlap and fringe: with its drain, gate and source at VDD it is still 7.3 fF. An rppd of 100 um holding the switch node adds 4.8 fF (the kit's model gives 2.3 fF of area and 2.5 fF of edge capacitance at each end). A 12 dB step from n1 alone needs about 18 fF there.

Polarity without logic
   An NMOS with its gate on GAIN gives the low gain with GAIN high. With its gate on VDD and its source on a node that GAIN drives through 3.6 um of rppd and that a cap_cmim of 58 um square bypasses to VSS, GAIN high turns it off and GAIN low on, with no inverter. The channel then holds the switch node itself, so no hold resistor is needed. With a 4 um switch, the pulse gain 50 ns after GAIN falls is within 0.07 dB of its settled value at tt, and within 0.015 dB after GAIN rises.

Trials
   Each trial has the source-switched NMOS of the note above, with a cap_cmim from the node to the switch.

   ======================================  ====================  =================  ================  ==================
   trial                                   step, slow_hot to     noise figure at    flatness at       low-gain IIP3 at
                                           fast_cold             slow_hot, full     slow_hot, full    tt, -40 dBm tones
   ======================================  ====================  =================  ================  ==================
   12 um on n1, 1.9 pF                     10.38 to 15.02 dB     5.44 dB            2.86 dB           not run
   4 um on n1, 0.33 pF                     4.86 to 7.78 dB       5.26 dB            2.60 dB           -11.67 dBm
   the same and a switch in series         7.66 to 9.42 dB       5.31 dB            2.90 dB           -9.78 dBm
   with Ce2, gate on GAIN
   4 um on n1 and 12 um on n2, 1.9 pF      9.06 to 13.07 dB      5.28 dB            2.64 dB           not run
   a 400 um switch in series with Ce2      8.60 to 9.32 dB       5.22 dB            2.66 dB           -13.71 dBm
   and 24 um on n2, 1.9 pF, none on n1
   the same with 12 um on n2               6.32 to 7.10 dB       5.21 dB            2.64 dB           -13.80 dBm
   400 um with Ce2, 24 um on n2, and 2 um  12.00 to 13.50 dB     5.28 dB            2.77 dB           -10.69 dBm
   on n1 with 0.15 pF
   the same with 3 um on n1, 0.21 pF       13.23 to 14.98 dB     5.29 dB            2.78 dB           -9.98 dBm
   2 um on n1 and 24 um on n2, no switch   9.29 to 11.70 dB      5.26 dB            not taken         -12.99 dBm
   with Ce2
   ======================================  ====================  =================  ================  ==================

   The switch in series with Ce2 was placed by editing the extracted netlist and running ngspice directly, because Ce2 is inside the core. n2 is a low-impedance node (about 40 ohm), so the shunt there costs little noise, but it leaves n1's swing, and so the intercept, as it is. The low-gain noise figure at slow_hot was 6.7 to 11.4 dB and the low-gain S11 at fast_cold -8.5 to -9.9 dB in every trial.

   Without a switch on n1 the step spreads by only 0.7 dB over the corners, since the shunt on n2 works against the low input resistance of the output stage and the switch in series with Ce2 against Re2, and the full-gain cost stays within 0.05 dB (24 um on n2 alone costs 0.02 dB, and a 200 um switch in series with Ce2 costs 0.02 dB more than one of 400 um). It leaves n1's swing as it is, so the low-gain intercept stays near -13.7 dBm. A small switch on n1 beside these two adds the rest of the step and lowers n1's swing. With 2 um there the step holds 12.00 to 13.50 dB at every corner, the low-gain S11 at fast_cold is -9.15 dB and its flatness 1.93 dB, but the full-gain noise figure at slow_hot rises by 0.106 dB to 5.28 dB and the low-gain intercept is -10.69 dBm. 3 um meets the intercept (-9.98 dBm) and overshoots the step by up to 0.98 dB. The switch in series with Ce2 costs 0.025 dB in both and raises the intercept by 2.1 to 2.3 dB. The three-part step therefore misses the noise figure of 5.25 dB at slow_hot by about 0.03 dB and the intercept by 0.7 dB.

Simulation
----------

Parallel drawings of the core
   One ``make test`` lost two of the sign-off's fault builds, which draw the core side by side, with ``FileNotFoundError`` on /tmp/rfcmim_code_pre.py and /tmp/bondpad_code_pre.py. The kit's PCell loader writes each preprocessed module under one fixed name in the temporary folder and deletes it after loading, so one drawing can delete the file that another is about to load. ``make layout`` now gives each drawing a temporary folder of its own, and the faults have been built cleanly since.

Operating point of one mismatch sample
   With Q2 at 2 mA, the noise bench lost the operating point of one of the 30 mismatch samples at fast_hot (seed 18) in ``make test``: Newton from the initial guess gave the HBT self-heating a NaN temperature, dynamic gmin stepping did not recover, and the transient fallback stopped with a time step too small, after five minutes. The same deck converged with ``.option gmin=1e-14`` and with ``option noopiter`` before ``op``, both to the same noise figure. noopiter made a test case with no operating point run for ten minutes instead of failing at once, so the fixture sets gmin to 1e-14 for every bench, and the 30 samples at fast_hot give the same figures as before.

Crossings without the compression bench
   The first ``make crossings`` after the compression bench was added ran every bench of the Makefile's list at the six crossings and then stopped without a record, because the generator takes the rows of every bench in the configuration and the list lacked the compression bench. The list now holds it, so ``make typical`` and ``make crossings`` run it too.

Edge bench at a crossing
   ``make crossings`` at commit 7ee5261 stopped before its record, because the edge bench lost its time step at slow transistors with fast passives, -20 C and 1.32 V: time step too small at 6.2 ns, the end of the falling edge, in one of the emitter clamps. The same deck converged with steps of 2 ps in place of 5 ps, but with 2 ps the bench stalled at fast_cold instead, and the peak reverse emitter-base voltage at tt moved from 0.675 to 0.729 V (``signoff sim signoff/hohband.toml edge --corner tt,slow_hot,fast_cold --samples 0`` with each step). The bench keeps 5 ps, and the crossing is on the pending list.

Noise of the kit's poly resistors
   ngspice names the total noise of an OSDI resistor (r3_cmc) ``onoise_total_n.X.nr1``. That vector cannot be used in an expression, and its value is the input-referred body noise, not the device total. The noise bench adds the squares of the body and end-contact thermal parts, which are addressed in double quotes.

Parameters in expressions
   ngspice does not know ``pi`` in a ``.subckt`` parameter expression, so the coil uses 2.89027e10 rad/s for 2 pi 4.6 GHz. Braced parameters are not substituted inside ``.control``, so the pulse bench measures the current into IBIAS with a series source, and the two-tone bench derives the available power from its own source. A subcircuit parameter named ``ln`` clashes with the function ``ln()``.

Powers in behavioural sources
   ngspice evaluates ``x^3`` in a B source as ``|x|^3`` when x is negative, which is an even function and makes no third-order products. A test case with a cubic written that way gave an intercept 13 dB too high. The cube is written as a product.

Operating point at 85 C
   The output stage's operating point at 85 C needs gmin stepping, because early Newton steps push an rsil past its vmax. In the output stage's own testbench it converged without falling back to a transient operating point. Every small-signal bench prints the collector currents of its operating point, so a fall-back would show there.

Width of the test pulse
   The pulse was first defined as 3 GHz wide at half amplitude (sigma 125 ps). It is now 3 GHz wide at -10 dB, the usual definition of UWB bandwidth (sigma 161 ps). The pulse gain at tt then moved from 19.63 to 19.91 dB against an S21 of 20.43 dB at 4.6 GHz.

Behavioural model
-----------------

The notes in this section come from the model bench (``signoff sim signoff/hohband.toml model``) and from its fine sweep (``signoff sim sweeps/model.toml model_fine``), one corner at a time.

Stages from the schematic
   A model built from the stage schematics cannot agree with the extracted core. The schematic gives an S21 of 23.94 dB at 4.6 GHz at tt (``signoff sim signoff/hohband.toml sparam --corner tt --schematic``) against 20.88 dB on the extracted core, because the drawn wiring on the emitter node, n1 and n2 is not in the schematic and the coils were retuned to it. The model bench therefore simulates each stage on the extracted core itself, cut where the next stage's coupling capacitor meets n1 and n2. The rest of the core stays in place and biased, its stage inputs resting on 50 ohm, so each stage runs at the amplifier's own operating point (the bench stops if a collector current differs by more than 1%). A shunt element on a cut net counts once in the cascade whichever side it is put on, so the cut adds no error of its own. The S21 of the model then lies within 0.033 dB of the whole amplifier at 4.6 GHz at every corner in ``signoff run signoff/hohband.toml`` at commit 74f5f34 (row model_agreement, extracted).

DC block of the stage ports
   The ports on n1 and n2 first met the collectors through a 1 F capacitor. The model's S21 then jumped by about 0.1 dB at 3.6, 4.63 and 5.46 GHz in the 10 MHz sweep at tt, while the whole amplifier was smooth, because an admittance of 3e10 S at 4.6 GHz costs the sparse solver its precision. With 100 nF (0.02 ohm at 0.1 GHz) the sweep is smooth, and the model stays within 0.09 dB of the whole amplifier across the band at tt (``signoff sim sweeps/model.toml model_fine --corner tt``, extracted).

The gain stage alone
   Driven alone between 50 ohm ports, the gain stage reflects more than it receives. Its S11 is above 0 dB across the band at every corner, up to +0.12 dB at fast_cold (stage_gain.s2p of ``make model-sweeps`` at commit 7def497, extracted), because Ce2 makes the emitter of Q2 capacitive, which turns into a negative resistance at its base. In the amplifier the base sees n1, which R1 and the output of Q1 hold near 400 ohm, and K stays above 44 and B1 above 0.008 from 0.1 to 20 GHz at every corner, with a quiet output window after power-up (``signoff run signoff/hohband.toml`` at commit 74f5f34, extracted). The stage must not be driven alone from a low-loss source.

Pulse gain against S21
   The pulse bench's gain at tt is 20.35 dB, 0.53 dB below the S21 of 20.88 dB at 4.6 GHz, against the 0.5 dB that the review table asks for to show that the pulse is not compressed. The model bench passes the same Gaussian through the S21 of the whole amplifier, taken as linear, and gets 20.29 dB at tt (``signoff sim signoff/hohband.toml model --corner tt``, figure transistor_linear_pulse_gain_db). The gap is therefore linear. With the phase of S21 left out the pulse gain is 20.61 dB, so about 0.27 dB comes from the fall of S21 across the pulse's spectrum and 0.32 dB from the spread of its group delay. The pulse bench now passes the same Gaussian through the S21 of its own run, at the settled operating point, and the row pulse_gain_agreement holds the gap between that linear gain and the pulse gain to 0.5 dB.

Singular matrix in a stage run
   At the crossing slow_cold_hivdd the run of the input stage alone warned of a singular matrix at a floating net of the extracted core (net_160_95_15) before dynamic gmin stepping found the operating point, and the bench took the warning for a failure. Its collector currents equalled those of the whole amplifier to within 1e-8. The bench now fails a run on a singular matrix only when gmin stepping does not clear it, and still on any error, failed stepping or transient operating point.
