# hohband

Hohband is a 3.1 to 6.1 GHz ultra-wideband low-noise amplifier IP on IHP SG13G2 for the receive path of an impulse-radio UWB transceiver. A common-base npn13G2 input stage, whose 1/gm is the 50 ohm termination, is followed by a degenerated common-emitter gain stage with a shunt-peaked load and a shunt-feedback output stage fed by a coil. An sg13_lv MOS current mirror biases each stage from the chip's 50 uA reference, with a static 3-bit trim. The core is drawn and signed off as one 300 x 364 um layout. The coils LE, L1, LP and LC lie outside it, and the input stage returns to a ground pin of its own, VSSRF. The reference manual of the IP is the [datasheet](doc/datasheet.rst).

```
        VDDF (VDD through Rf0, with Cf0 to VSS)           VDD
             |                   |                         |
             L1                  LP                        LC
             R1                  R2                        |
RFIN - Cin -+- Q1 (CB) -- n1 -- Cc1 -- Q2 (CE) -- n2 -- Cc2 -- Q3 (CE) -- c3 -- Cout -- RFOUT
            |   base to VSSRF by Cb1    emitter: Re2 || Ce2     emitters: 4 x Re3
            LE                                                  Rfb + Cfb from c3 to the base of Q3
            |
           ret - Rdeg || Cdeg - VSSRF     (RFIN - 10 kohm - VSSRF, emitter clamps to VSSRF, 100 ohm from VSSRF to VSS)

IBIAS, TRIM2..0 -> hohband_bias -> i1, i2, i3 -> Qr1, Qr2, Qr3 -> Rb1, Rb2, Rb3 -> bases of Q1, Q2, Q3
VDD -> hohband_decap -> VSS, and VDD -> Rf0 -> VDDF
```

## Results

Every figure below comes from `signoff run signoff/hohband.toml`, the run that `make test` makes, at commit 760c1c0, on the extracted core: hohband_core as drawn by layout/hohband_core.py, extracted by signoff with its capacitance, with the coils of cells/hohband.sp around it, in the packaged fixture of the chip (VDD through 1 nH and 0.5 ohm, VSS through 0.5 nH and 0.1 ohm, VSSRF through 0.3 nH and 0.1 ohm). The tt column is the typical corner (1.2 V, 27 C). The worst column is the worst of the five corners (tt, slow_hot, slow_cold, fast_cold, fast_hot), or of the 30 mismatch samples for the mismatch rows.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| s21_min | 12 dB or more | 20.53 dB | 16.98 dB (slow_hot) | extracted | met |
| s21_flatness | 3 dB or less | 2.00 dB | 2.45 dB (slow_hot) | extracted | met |
| s11 | -8 dB or less | -12.26 dB | -10.02 dB (fast_cold) | extracted | met |
| noise_figure | 5.5 dB or less | 3.87 dB | 5.18 dB (slow_hot) | extracted | met |
| stability_k | above 1 | 22.4 | 16.0 (fast_cold) | extracted | met |
| stability_b1 | above 0 | 0.0032 | 0.0025 (fast_cold) | extracted | met |
| supply_ripple | -15 dB or less | -22.28 dB | -21.48 dB (slow_cold) | extracted | met |
| stability_quiet | -30 dB or less | -83.31 dB | -79.20 dB (slow_hot) | extracted | met |
| power | 14 mW or less, tt | 11.37 mW | | extracted | met |
| noise_figure_4g (stretch) | 4.5 dB or less, tt | 3.72 dB | | extracted | met |
| iip3 (stretch) | -10 dBm or more, tt | -16.78 dBm | | extracted | missed, pending |
| function_typical | 12 dB or more, tt | 21.34 dB | | extracted | met |
| function | 12 dB or more | 21.34 dB | 18.02 dB (slow_hot) | extracted | met |
| s11_mismatch | -8 dB or less | | -11.69 dB (tt sample 12) | extracted | met |
| s21_min_mismatch | 12 dB or more | | 20.07 dB (tt sample 18) | extracted | met |
| model_agreement | 1 dB or less | 0.124 dB | 0.132 dB (slow_hot) | model and extracted | met |

The configuration adds rows of its own, met at every corner in the same run unless the table says otherwise:

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| dc_short_antenna_s11 | -8 dB or less, antenna shorting RFIN to VSS at DC | -12.28 dB | -10.03 dB (fast_cold) | extracted | met |
| dc_short_antenna_bias | Ic of Q1 0.657 to 0.803 mA, same antenna | 0.751 mA | 0.712 to 0.776 mA | extracted | met |
| bias_q1, bias_q2, bias_q3 | each Ic within 10% of 0.73, 1.9 and 5.0 mA | 0.751, 1.944, 5.15 mA | 0.776 mA for Q1 (fast_hot), 1.766 mA for Q2 (slow_cold), 5.42 mA for Q3 (fast_hot) | extracted | met |
| bias_q1_mismatch | sigma over mean of Ic1 3% or less, 30 samples | 2.03% | | extracted | met |
| bias_q2_mismatch | sigma over mean of Ic2 4% or less, 30 samples | 5.04% | | extracted | missed, pending (tool) |
| bias_q2_mismatch, `make bias-spread` | same | 3.69% | | schematic | met |
| noise_figure_mismatch | mean plus three sigma of the noise figure 5.5 dB or less, 30 samples at each corner | 4.01 dB | 5.37 dB (slow_hot) | extracted | met |
| power_up | supply current settled to 1% within 200 ns after a 100 ns ramp of the supply, the reference and the trim pins together; a faster ramp settles later | 107 ns | 123 ns (slow_cold) | extracted | met |
| stability_k_coupled_ground, stability_b1_coupled_ground | K above 1 and B1 above 0 from 0.1 to 20 GHz, ground bonds coupled by 0.3 | 3.82, 0.0032 | 2.21, 0.0025 (fast_cold) | extracted | met |
| stability_k_ideal_ground, stability_b1_ideal_ground | the same with ideal grounds | 72.2, 0.0030 | 39.3, 0.0023 (fast_cold) | extracted | met |
| stability_quiet_coupled_ground, stability_quiet_ideal_ground | quiet window -30 dB or less in the same two settings | -83.31, -83.77 dB | -79.22, -79.63 dB (slow_hot) | extracted | met |
| le_resistance_half_bias, le_resistance_double_bias | Ic of Q1 0.657 to 0.803 mA with LE's DC resistance at 0.5 and 2 times | 0.762, 0.730 mA | 0.789 mA (fast_hot), 0.695 mA (slow_cold) | extracted | met |
| edge_reverse_eb | peak reverse emitter-base voltage of Q1 1.0 V or less, 4 V edges at the pad, tt, slow_hot and fast_cold | | fails at slow_hot once the edge bench's time step is 0.5 ps or less | extracted | missed, pending (the sign-off's edge bench takes 5 ps steps, which do not settle the peak, and passes it) |
| edge_n1 | n1 -0.5 V or more on the same edges | -1.14 V | -1.16 V (slow_hot) | extracted | missed, pending |
| noise_figure_in_chip | noise figure 5.2 dB or less at slow_hot | | 5.18 dB (slow_hot) | extracted | met |
| iip3_full_gain, power_full_gain | intercept -18 dBm or more and power 13 mW or less at tt | -16.78 dBm, 11.37 mW | | extracted | met |
| compression_full | gain at -32 dBm within 1 dB of the small-signal gain, 4.6 GHz, tt | 0.25 dB | | extracted | met |
| pulse_gain_agreement | pulse gain within 0.5 dB of the same pulse through the run's own S21 | 0.03 dB | 0.05 dB (slow_hot) | extracted | met |
| model_s21_min, model_s21_flatness | S21 of the model 12 dB or more, 3 dB or less peak-to-peak | 20.36 dB, 2.08 dB | 16.80 dB, 2.54 dB (slow_hot) | model | met |
| model_s11, model_noise_figure | S11 of the model -8 dB or less, noise figure 5.5 dB or less | -12.20 dB, 3.91 dB | -10.13 dB (fast_cold), 5.36 dB (slow_hot) | model | met |

bias_q2_mismatch misses on the extracted core only because the extracted netlist that signoff simulates holds the four drawn instances of Q2 as one npn13g2 with nx = 4, which draws one area spread instead of four. It is listed in `signoff/pending` as a tool item, and `make bias-spread`, run by `make test`, holds the row on the schematic, where Q2 is four instances as drawn.

`signoff run signoff/hohband_core.toml` signs off the drawn core as an analog cell: the kit's DRC with no error, LVS of the whole core against cells/hohband_core.sp and its five blocks, and the row function_drawn (pulse gain of 12 dB or more on the extracted core at tt, slow_hot and fast_cold). Its planted fault, a VDDF strap to R1 drawn without its vias, must fail LVS. `make kit-rules` measures LU.b and the wide-metal spacing rules on the same GDS with a script of the project's own. The sign-off extracts capacitance only, so `make wiring-budget` measures the resistance of the drawn emitter and base wiring of Q1 and Qr1 on the same GDS and holds it to the budget in the design notes.

`make crossings` runs every bench once, outside CI, at six crossings that the corners above leave out: the slow corner cold at 1.32 V, the fast corner hot at 1.08 V, and slow transistors with fast passives or fast transistors with slow passives, each at 85 C and 1.08 V and at -20 C and 1.32 V, and then the noise figure over 30 mismatch samples at the worst of them. doc/crossings.rst holds the table, from the extracted core at commit 524f9b5. Every locked row that holds at every corner is met at the six crossings. The noise figure is highest with slow transistors and fast passives at 85 C (5.34 dB), where its mean plus three sigma over mismatch is 5.55 dB and the model's noise figure 5.51 dB, both above 5.5 dB and on the pending list. At commit 7ee5261, with Q2 at 2 mA, the target ran every bench at the crossings but stopped before the record, because the edge bench lost its time step at slow transistors with fast passives at -20 C (design notes, Edge bench at a crossing). Its noise runs at the worst crossing gave 5.22 dB, 5.42 dB for mean plus three sigma and 5.40 dB from the model.

`make resistance` runs the sparam and noise benches at tt and slow_hot, outside CI, on the core extracted with wire resistance as well, and writes doc/resistance.rst. At commit f86ef9c the in-band rows and the bias rows of Q1 and Q3 hold there, while the noise figure is 5.88 dB at slow_hot and Ic2 is 1.699 mA at slow_hot, below the 1.71 mA of bias_q2, since the wiring of Q2 and its reference is not budgeted. That extraction puts the base terminals of all 16 instances of Q1 on one node at the far end of Rb1, 9.4 ohm of wiring from Cb1 (design notes), and both figures are on the pending list.

The behavioural model in model/ cascades the pad, the three stages and the mixer's capacitance with scikit-rf, each stage a noisy two-port (S-parameters with the correlation matrix of its noise). Its command bench `model` simulates each stage alone on the extracted core, cut at n1 and n2 and driven between 50 ohm ports, and the whole amplifier in the same run, writes them as Touchstone files and compares the model's S21 at 4.6 GHz with the transistors'. The model's own band figures are held to the specification's limits as rows of the project. Three planted circuit faults run in the same sign-off. Ce2 drawn at 3.8 um in place of 38 um (tests/faults/ce2_decimal_slip.patch) drops the model's lowest S21 to 9.60 dB at slow_hot, the reference of Q1 drawn without its emitter resistor (tests/faults/missing_rer1_input.patch) drops Ic1 to 0.439 to 0.499 mA at every corner, and the input stage without its emitter clamps (tests/faults/missing_emitter_clamp.patch) lets the reverse emitter-base voltage of Q1 reach 2.12 to 2.75 V, so model_s21_min, bias_q1 and edge_reverse_eb fail on them.

`make iip3` sweeps the two tones from -55 to -40 dBm at tt on the schematic, 10 dB or more below the 1 dB compression point, fits the slopes of the tones and of the third-order products against the input power, and writes the record to doc/iip3.rst. It is not run in CI. In the record made at commit 3f97654ae07f the slopes are 0.99 and 3.04, and the intercept from the fit is -20.09 dBm on the schematic, whose gain is about 3 dB higher than that of the extracted core. The same file traces the products to the gain stage and records the attempts to raise the intercept, of which a variant of the third (Q2 at 2 mA with 8 ohm of unbypassed degeneration) is drawn.

`make compression` sweeps one tone at 4.6 GHz from -45 to -22.5 dBm against -62 dBm at tt on the extracted core and records the input 1 dB compression point in doc/compression.rst. It is not run in CI, where the row compression_full takes the gain at -32 dBm alone. In the record made at commit 6380fa81b697 the point is -26.03 dBm, against the budget of -32 dBm or more.

The hohband configuration ends SIGNOFF OPEN, with bias_q2_mismatch (a tool item) and edge_n1 as its failing rows, each on the pending list with its figure and attempts. The open items are listed in `signoff/pending`, which `make test` prints.

## Layout

![hohband_core](doc/hohband_core.png)

The core is 300 x 364 um. The decoupling array lines the top edge, the input stage sits on the left with RFIN, the coil pins emit and ret and the ground pin VSSRF on the left edge, and Cdeg, the emitter clamps, Rdeg, the bleed and the tie in a row above Cin and Cb1, the gain stage in the middle and the output stage on the right with c3 and RFOUT on the right edge, and the bias mirror along the bottom edge with IBIAS and the trim pins. The coil pins n1 and peak1 leave at the bottom edge and n2 and peak2 at the right edge, all on TopMetal2. doc/hohband_core.png is drawn from the GDS by `make layout-png` (layout/plot.py).

## Use

The tools come with the machine image: ngspice 45, KLayout 0.30, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages that the project uses (make, python3, python3-venv, rsync, git) and then calls `make test`, which makes a Python venv with numpy, pytest, klayout, scikit-rf and matplotlib for the model and the tests of the project's own measurements.

```
make               # the whole amplifier at the typical corner, one table per bench
make test          # tests of the project's own measurements, the core drawn from source, its kit rules, the wiring budget of the input stage, signoff run on every configuration, the spread of the stage currents on the schematic, the open items
make layout        # the drawn core, and each drawn block alone, as GDS in build/gds
make layout-png    # doc/hohband_core.png from the GDS
make wiring        # the extracted wiring of the rf nets, from the last signoff run
make wiring-budget # the resistance of the drawn wiring of Q1 and Qr1 against its budget, on build/gds/hohband_core.gds
make noise-shares  # the shares of the noise factor by device group, on the schematic at tt and slow_hot
make crossings     # every bench once at the six crossings, tabulated in doc/crossings.rst (not run in CI)
make kit-rules     # LU.b and the wide-metal spacing rules measured on build/gds/hohband_core.gds
make touchstone    # the whole amplifier with its noise parameters, build/touchstone/hohband_CORNER.s2p
make model-sweeps  # the model over the band and temperature, doc/model_sweeps.rst and its two plots
make resistance    # sparam and noise at tt and slow_hot on the core extracted with wire resistance, recorded in doc/resistance.rst (not run in CI)
make iip3          # two tones from -55 to -40 dBm at tt on the schematic, fitted and recorded in doc/iip3.rst (not run in CI)
make compression   # one tone from -45 to -22.5 dBm at tt on the extracted core, its 1 dB point recorded in doc/compression.rst (not run in CI)
```

`signoff` is the project's sign-off tool and is needed by every command above except make layout, make layout-png, make wiring and make wiring-budget. It simulates every bench at every corner and over mismatch, and holds each figure to its limit. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build.

The benches name no device or node inside hohband_core, so they run unchanged on its extracted netlist. Each collector current is read from the DC current of the coil that feeds its stage (L1 for Q1, LP for Q2, LC for Q3), and only the core's ports are probed. VSS and VSSRF reach the board's ground through bonds of their own, the supply source and the antenna sit on the board's ground, and every output is taken at RFOUT against VSS. The shares of the noise factor by device need the schematic's instance names, so they are not a bench of the sign-off. `make noise-shares` runs them on the schematic and groups the devices by block and instance name, so Q1 is the sum of all its instances.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block: the blocks hohband_input, hohband_gain, hohband_output, hohband_bias and hohband_decap, the coil model hohband_coil, the core hohband_core and the top level hohband |
| layout | hohband_core.py, the klayout.db script that draws hohband_core with the blocks as subcells, kit_rules.py, the project's own measurement of LU.b and the wide-metal spacing rules, wiring.py, which sums the extracted wiring capacitance of chosen nets and measures the resistance of drawn wiring, and plot.py, which draws the picture of the core |
| benches | plain ngspice testbenches (sparam, noise, supply, pulse, iip3, compression, antenna, coil, edge) around a shared fixture of package, ground bonds, reference, trim pins, pad and mixer load, the noise-shares deck and the two-tone and compression sweep decks |
| model | the behavioural model: noisy two-ports and Touchstone files (twoport.py), the cascade and its band figures (amplifier.py), the command bench (bench.py), the read-back of the Touchstone files (touchstone.py) and the datasheet's sweeps (sweeps.py) |
| sweeps | the configurations of the runs that make targets take outside the sign-off (the noise shares, the two-tone sweep, the six crossings, the model's fine sweeps and the core extracted with wire resistance), the grouping script of the noise shares, the fit of the two-tone sweep, the generators of doc/crossings.rst and doc/resistance.rst, and the reading of a configuration's rows and the wording of their limits that those share |
| signoff | the sign-off configurations of the amplifier and of the drawn core, the locked limits (copied unchanged) and the pending list |
| tests | known-answer tests of the figures that the benches compute, run on the benches as they are with simple circuits from tests/cases in place of the amplifier and compared with a nodal analysis of the same circuits in the fixture (tests/circuit.py), of the grouping of the noise shares, of the fit of the two-tone sweep, of the crossings table, of the wiring sums, of the kit-rule measurement and the wire resistance on small layouts that tests/cases writes at test time, and of the model (a two-stage cascade against the Friis formula, attenuators whose noise figure equals their loss, a correlated two-port against ngspice, garbled Touchstone files); tests/faults holds the planted faults |
| doc | the datasheet, design notes, the design review table, the crossings table, the two-tone record, the model's sweeps and the pictures of the layout and of the model's curves |
