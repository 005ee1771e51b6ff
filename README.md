# hohband

Hohband is a 3.1 to 6.1 GHz ultra-wideband low-noise amplifier IP on IHP SG13G2 for the receive path of an impulse-radio UWB transceiver. A common-base npn13G2 input stage, whose 1/gm is the 50 ohm termination, is followed by a degenerated common-emitter gain stage with a shunt-peaked load and a shunt-feedback output stage fed by a coil. An sg13_lv MOS current mirror biases each stage from the chip's 50 uA reference, with a static 3-bit trim.

```
        VDDF (VDD through Rf0, with Cf0 to VSS)           VDD
             |                   |                         |
             L1                  LP                        LC
             R1                  R2                        |
RFIN - Cin -+- Q1 (CB) -- n1 -- Cc1 -- Q2 (CE) -- n2 -- Cc2 -- Q3 (CE) -- c3 -- Cout -- RFOUT
            |   base to VSS by Cb1      emitter: Re2 || Ce2     emitters: 4 x Re3
            LE                                                  Rfb + Cfb from c3 to the base of Q3
            |
           VSS

IBIAS, TRIM2..0 -> hohband_bias -> i1, i2, i3 -> Qr1, Qr2, Qr3 -> Rb1, Rb2, Rb3 -> bases of Q1, Q2, Q3
VDD -> hohband_decap -> VSS, and VDD -> Rf0 -> VDDF
```

## Results

Every figure below comes from `signoff run signoff/hohband.toml` (the run that `make test` makes) on the transistor-level schematic with estimated wire loads. The layout is not complete yet, so no figure is extracted. The tt column is the typical corner (1.2 V, 27 C). The worst column is the worst of the five corners (tt, slow_hot, slow_cold, fast_cold, fast_hot), or of the 30 mismatch samples for the mismatch rows.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| s21_min | 12 dB or more | 19.54 dB | 16.37 dB (slow_hot) | met, schematic |
| s21_flatness | 3 dB or less | 1.12 dB | 2.04 dB (slow_hot) | met, schematic |
| s11 | -8 dB or less | -17.70 dB | -15.26 dB (fast_cold) | met, schematic |
| noise_figure | 5.5 dB or less | 4.05 dB | 5.34 dB (slow_hot) | met, schematic |
| stability_k | above 1 | 76.8 | 42.7 (fast_cold) | met, schematic |
| stability_b1 | above 0 | 0.0123 | 0.0086 (fast_cold) | met, schematic |
| supply_ripple | -15 dB or less | -20.43 dB | -19.03 dB (slow_cold) | met, schematic |
| stability_quiet | -30 dB or less | -74.70 dB | -70.20 dB (slow_hot) | met, schematic |
| power | 14 mW or less, tt | 8.78 mW | | met, schematic |
| noise_figure_4g (stretch) | 4.5 dB or less, tt | 3.93 dB | | met, schematic |
| iip3 (stretch) | -10 dBm or more, tt | -21.59 dBm | | missed, schematic, pending |
| function_typical | 12 dB or more, tt | 20.07 dB | | met, schematic |
| function | 12 dB or more | 20.07 dB | 17.38 dB (slow_hot) | met, schematic |
| s11_mismatch | -8 dB or less | | -15.86 dB (tt sample 22) | met, schematic |
| s21_min_mismatch | 12 dB or more | | 18.19 dB (tt sample 13) | met, schematic |
| model_agreement | 1 dB or less | | | pending, no model yet |

The configuration adds rows of its own: S11 and the bias of Q1 with an antenna that shorts RFIN to VSS at DC, and the collector current of each stage within 10% of its budget (0.6, 1.0 and 5.0 mA). All of them are met at every corner in the same run.

`make crossings` runs every bench once, outside CI, at six crossings that the corners above leave out: the slow corner cold at 1.32 V, the fast corner hot at 1.08 V, and slow transistors with fast passives or fast transistors with slow passives, each at 85 C and 1.08 V and at -20 C and 1.32 V. doc/crossings.rst holds the table. The noise figure reaches 5.81 dB with slow transistors and fast passives at 85 C (slow_fastrc_hot), above its 5.5 dB limit, and is listed in `signoff/pending`. Every other row that holds at every corner is met at the six crossings.

Nothing is signed off until the layout, the extraction and the model exist. The open items are listed in `signoff/pending`, which `make test` prints.

## Use

The tools come with the machine image: ngspice 45, KLayout 0.30 (for `make layout`), the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages that the project uses (make, python3, python3-venv, rsync, git) and then calls `make test`, which makes a Python venv with numpy and pytest for the tests of the benches' own measurements.

```
make               # the whole amplifier at the typical corner, one table per bench
make test          # known-answer tests of the benches, signoff run on every row and corner, the open items
make layout        # the drawn core, and each drawn block alone, as GDS in build/gds
make noise-shares  # the shares of the noise factor by device group, on the schematic at tt and slow_hot
make crossings     # every bench once at the six crossings, tabulated in doc/crossings.rst (not run in CI)
make kit-rules     # LU.b and the wide-metal spacing rules measured on build/gds/hohband_core.gds
```

`signoff` is the project's sign-off tool and is needed to run these commands. It simulates every bench at every corner and over mismatch, and holds each figure to its limit. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build.

The benches name no device or node inside hohband_core, so they run unchanged on its extracted netlist. Each collector current is read from the DC current of the coil that feeds its stage (L1 for Q1, LP for Q2, LC for Q3), and only the core's ports are probed. The shares of the noise factor by device need the schematic's instance names, so they are not a bench of the sign-off. `make noise-shares` runs them on the schematic and groups the devices by block and instance name, so Q1 is the sum of all its instances.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block: the leaves hohband_input, hohband_gain, hohband_output, hohband_bias and hohband_decap, the coil model hohband_coil, the core hohband_core and the top level hohband |
| layout | the klayout.db script that draws hohband_core with the blocks as subcells, and kit_rules.py, the project's own measurement of LU.b and the wide-metal spacing rules on a GDS |
| benches | plain ngspice testbenches (sparam, noise, supply, pulse, iip3, antenna) around a shared fixture of package, reference, trim pins, pad and mixer load, and the noise-shares deck |
| sweeps | the configurations of the runs that make targets take outside the sign-off (the noise shares and the six crossings), the grouping script of the noise shares and the generator of doc/crossings.rst |
| signoff | the sign-off configuration, the locked limits (copied unchanged) and the pending list |
| tests | known-answer tests of the figures that the benches compute, run on the benches as they are with simple circuits from tests/cases in place of the amplifier, of the grouping of the noise shares, of the crossings table, and of the kit-rule measurement on small layouts that tests/cases writes at test time |
| doc | design notes, the design review table and the crossings table |
| layout | kit_rules.py, the project's own measurement of LU.b and the wide-metal spacing rules on a GDS |
| sweeps | the configuration of the crossings, which adds six corners to the sign-off configuration, and the generator of doc/crossings.rst |
| doc | design notes, the design review table and the crossings table |
