# Pelvane sweeps

The sections below are written by the make targets named in each, from the runs they
name. Each target rewrites its own section and leaves the others as they are.

<!-- begin frequency -->
## Frequency

Made by `make sweep-frequency` on commit bac3b63, from the run

```
signoff sim sweeps/pelvane.toml ac_wide noise_wide sp_wide --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 --samples 0 -j 2 --out build/sweeps/frequency
```

with its folders in `build/sweeps/frequency`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Gain is the differential voltage at the mixer input over half the source voltage. NF is from .noise with the source at 290 K, and S11, S12 and K are differential, with 100-ohm ports. Each bench sweeps 1 to 4 GHz in steps of 0.5 MHz, so that both band edges are points of the sweep, and a figure between two points is interpolated linearly. The corners are those of the sign-off configuration.

### Gain (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 | least in band | peak (GHz) | peak |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 6.17 | 17.16 | 19.50 | 19.51 | 19.47 | 15.23 | 2.28 | 19.47 | 2.430 | 19.51 |
| ss_085C_1v71 | 4.21 | 16.46 | 19.11 | 19.04 | 18.88 | 12.46 | -2.04 | 18.88 | 2.382 | 19.12 |
| ss_n40C_1v71 | 4.74 | 16.80 | 19.43 | 19.37 | 19.23 | 13.11 | -1.20 | 19.23 | 2.389 | 19.43 |
| ff_n40C_1v89 | 8.88 | 18.22 | 19.96 | 20.00 | 20.00 | 17.48 | 6.65 | 19.96 | 2.469 | 20.01 |
| ff_085C_1v71 | 6.69 | 16.83 | 18.79 | 18.82 | 18.81 | 15.83 | 4.66 | 18.79 | 2.453 | 18.82 |

### Noise figure (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 7.68 | 3.67 | 3.24 | 3.29 | 3.35 | 5.79 | 13.89 |
| ss_085C_1v71 | 10.02 | 4.84 | 4.38 | 4.46 | 4.59 | 8.30 | 17.89 |
| ss_n40C_1v71 | 7.81 | 3.38 | 3.01 | 3.08 | 3.17 | 6.18 | 15.13 |
| ff_n40C_1v89 | 5.08 | 2.50 | 2.19 | 2.20 | 2.22 | 3.43 | 9.46 |
| ff_085C_1v71 | 7.84 | 4.04 | 3.55 | 3.57 | 3.61 | 5.55 | 12.85 |

### S11 (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.34 | -4.05 | -14.31 | -16.04 | -17.12 | -4.57 | -0.96 |
| ss_085C_1v71 | -0.24 | -3.41 | -10.55 | -10.73 | -10.44 | -3.08 | -0.71 |
| ss_n40C_1v71 | -0.25 | -3.36 | -10.92 | -11.35 | -11.27 | -3.34 | -0.76 |
| ff_n40C_1v89 | -0.48 | -4.62 | -13.67 | -15.79 | -18.90 | -7.19 | -1.36 |
| ff_085C_1v71 | -0.41 | -4.50 | -15.64 | -18.77 | -23.90 | -5.86 | -1.19 |

### S12 and K from 1 to 4 GHz

| corner | greatest S12 (dB) | least K | at (GHz) |
|---|---|---|---|
| tt_027C_1v80 | -82.7 | 1586 | 2.68 |
| ss_085C_1v71 | -103.2 | 17630 | 2.57 |
| ss_n40C_1v71 | -102.9 | 16375 | 2.57 |
| ff_n40C_1v89 | -75.9 | 645 | 2.94 |
| ff_085C_1v71 | -75.2 | 720 | 2.90 |

![Gain and noise figure](gain_nf.png)

![S11](s11.png)

![K and S12](k.png)
<!-- end frequency -->

<!-- begin mismatch -->
## Mismatch

Made by `make sweep-mismatch` on commit bac3b63 with uncommitted changes, from the run

```
signoff sim sweeps/pelvane.toml ac noise sp --corner tt_027C_1v80 --samples 20 -j 2 --out build/sweeps/mismatch
```

with its folders in `build/sweeps/mismatch`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each of the 20 samples is one fixed-seed draw of the kit's mismatch models at tt_027C_1v80, with the seed that its deck sets, and the nominal run has mismatch off. Gain is the least over 2.400 to 2.4835 GHz from the ac bench, NF is at 2.44 GHz from the noise bench, and S11 is the greatest in the band from the sp bench. The drain currents of M1 and M2 are those of one side, from the ac bench's operating point. Sigma is that of the samples (n - 1), and worst is the least gain and the greatest NF and S11.

| run | seed | gain (dB) | NF (dB) | S11 (dB) | M1 current (mA) | M2 current (mA) |
|---|---|---|---|---|---|---|
| nominal | mismatch off | 19.47 | 3.29 | -14.31 | 1.246 | 1.226 |
| sample 1 | 1 | 18.82 | 3.54 | -13.33 | 1.081 | 1.147 |
| sample 2 | 2 | 18.81 | 3.51 | -13.52 | 1.131 | 1.052 |
| sample 3 | 3 | 19.56 | 3.23 | -14.58 | 1.297 | 1.261 |
| sample 4 | 4 | 19.62 | 3.25 | -14.32 | 1.253 | 1.261 |
| sample 5 | 5 | 19.64 | 3.24 | -14.49 | 1.271 | 1.221 |
| sample 6 | 6 | 20.43 | 2.96 | -15.55 | 1.525 | 1.422 |
| sample 7 | 7 | 19.67 | 3.22 | -14.79 | 1.321 | 1.181 |
| sample 8 | 8 | 19.41 | 3.33 | -13.96 | 1.175 | 1.291 |
| sample 9 | 9 | 20.23 | 3.03 | -15.31 | 1.489 | 1.276 |
| sample 10 | 10 | 19.38 | 3.36 | -13.90 | 1.174 | 1.320 |
| sample 11 | 11 | 19.35 | 3.32 | -14.15 | 1.231 | 1.238 |
| sample 12 | 12 | 19.05 | 3.43 | -13.91 | 1.182 | 1.093 |
| sample 13 | 13 | 19.14 | 3.37 | -14.23 | 1.241 | 1.101 |
| sample 14 | 14 | 19.55 | 3.27 | -14.42 | 1.261 | 1.244 |
| sample 15 | 15 | 18.38 | 3.69 | -13.00 | 1.033 | 1.017 |
| sample 16 | 16 | 19.40 | 3.29 | -14.18 | 1.226 | 1.259 |
| sample 17 | 17 | 19.53 | 3.27 | -14.45 | 1.275 | 1.160 |
| sample 18 | 18 | 19.14 | 3.40 | -13.76 | 1.152 | 1.192 |
| sample 19 | 19 | 19.50 | 3.26 | -14.54 | 1.278 | 1.205 |
| sample 20 | 20 | 18.88 | 3.48 | -13.69 | 1.146 | 1.173 |
| mean |  | 19.38 | 3.32 | -14.20 | 1.237 | 1.206 |
| sigma |  | 0.472 | 0.165 | 0.618 | 0.1184 | 0.0958 |
| worst |  | 18.38 (sample 15) | 3.69 (sample 15) | -13.00 (sample 15) |  |  |

Against the binding rows:

- gain at least 16 dB: 20 of 20 samples hold
- NF at most 4.5 dB: 20 of 20 samples hold
- S11 at most -7 dB: 20 of 20 samples hold
<!-- end mismatch -->

<!-- begin coils -->
## Coils

Made by `make sweep-coils` on commit bac3b63 with uncommitted changes, from the run

```
signoff sim sweeps/pelvane.toml coils --corner tt_027C_1v80,ss_085C_1v71 --samples 0 -j 2 --out build/sweeps/coils
```

with its folders in `build/sweeps/coils`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each condition is a variant of pelvane_coils made at run time in the run folder, with q_gate (the Q of Lg), q_coil (the Q of Ls and Ld together, which share it) or a capacitor from D2P and from D2N to VDD, across each Ld and its series loss. The Q values are 30% below and above the cell's. Gain is the least over 2.400 to 2.4835 GHz from the ac_wide bench, NF is at 2.44 GHz from the noise bench, and peak is the frequency of the greatest gain. ss_085C_1v71 is the noise corner. The rows are gain at least 16 dB and NF at most 4.5 dB, at both corners.

### tt_027C_1v80

| condition | Q of Lg | Q of Ls and Ld | C across each Ld (fF) | gain (dB) | NF (dB) | peak (GHz) | rows hold |
|---|---|---|---|---|---|---|---|
| nominal | 20 | 12 | 0 | 19.47 | 3.29 | 2.430 | yes |
| q gate low | 14 | 12 | 0 | 19.12 | 3.60 | 2.426 | yes |
| q gate high | 26 | 12 | 0 | 19.66 | 3.11 | 2.432 | yes |
| q coil low | 20 | 8.4 | 0 | 18.89 | 3.38 | 2.431 | yes |
| q coil high | 20 | 15.6 | 0 | 19.79 | 3.24 | 2.429 | yes |
| c coil 40f | 20 | 12 | 40 | 19.60 | 3.29 | 2.391 | yes |
| c coil 80f | 20 | 12 | 80 | 19.54 | 3.29 | 2.348 | yes |
| c coil 120f | 20 | 12 | 120 | 19.31 | 3.31 | 2.302 | yes |
| all low | 14 | 8.4 | 120 | 18.36 | 3.72 | 2.304 | yes |

### ss_085C_1v71

| condition | Q of Lg | Q of Ls and Ld | C across each Ld (fF) | gain (dB) | NF (dB) | peak (GHz) | rows hold |
|---|---|---|---|---|---|---|---|
| nominal | 20 | 12 | 0 | 18.88 | 4.46 | 2.382 | yes |
| q gate low | 14 | 12 | 0 | 18.49 | 4.83 | 2.379 | no |
| q gate high | 26 | 12 | 0 | 19.10 | 4.26 | 2.384 | yes |
| q coil low | 20 | 8.4 | 0 | 18.20 | 4.59 | 2.381 | no |
| q coil high | 20 | 15.6 | 0 | 19.27 | 4.40 | 2.383 | yes |
| c coil 40f | 20 | 12 | 40 | 18.82 | 4.48 | 2.341 | yes |
| c coil 80f | 20 | 12 | 80 | 18.51 | 4.50 | 2.297 | no |
| c coil 120f | 20 | 12 | 120 | 18.01 | 4.54 | 2.252 | no |
| all low | 14 | 8.4 | 120 | 16.98 | 5.03 | 2.253 | no |

The largest coil capacitance at which the rows still hold at both corners is 40 fF across each Ld. The lowest Q of Lg at which the rows still hold at both corners is 20. The lowest Q of Ls and Ld at which the rows still hold at both corners is 12. With both Q values 30% low and the largest capacitance across each Ld at once (all low), the rows do not all hold. The least margin is -0.53 dB of NF, at ss_085C_1v71 in the condition all low.
<!-- end coils -->

<!-- begin neutralization -->
## Neutralization

Made by `make sweep-neutralization` on commit bac3b63 with uncommitted changes, from the run

```
signoff sim sweeps/pelvane.toml neutralization --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71 --samples 0 -j 2 --out build/sweeps/neutralization
```

with its folders in `build/sweeps/neutralization`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

The four Cn MIMs are taken out of the extracted core by their nets (top plate on one gate, bottom plate on the opposite drain), and their wiring and its extracted capacitance stay. The same benches then run on the core as extracted and on the core without Cn: gain from the ac_wide bench, S11, S12 and K (differential) from the sp bench and NF from the noise bench.

| corner | Cn | gain, least in band (dB) | S11, greatest in band (dB) | S12, greatest in band (dB) | K, least over 0.1 to 10 GHz | at (GHz) | NF at 2.44 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | in place | 19.47 | -14.31 | -83.9 | 1587 | 2.66 | 3.29 |
| tt_027C_1v80 | removed | 17.02 | -14.86 | -60.0 | 120 | 2.82 | 3.89 |
| ss_085C_1v71 | in place | 18.88 | -10.44 | -103.7 | 17759 | 2.51 | 4.46 |
| ss_085C_1v71 | removed | 16.50 | -17.82 | -57.7 | 118 | 2.66 | 5.15 |
| ss_n40C_1v71 | in place | 19.23 | -10.92 | -103.5 | 16480 | 2.51 | 3.08 |
| ss_n40C_1v71 | removed | 16.74 | -17.50 | -58.2 | 118 | 2.66 | 3.64 |

Over the three corners, taking Cn out changes the least gain by -2.49 to -2.38 dB, the NF by +0.57 to +0.69 dB and the greatest S12 by +23.8 to +46.1 dB.
<!-- end neutralization -->

<!-- begin model_terms -->
## Model terms left out

Made by `make sweep-model` on commit bac3b63 with uncommitted changes, from the run

```
signoff sim sweeps/model.toml model_linearity model_no_cn2 model_no_cn2_wiring model_no_cn1 model_no_wiring --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model
```

The model bench with the model's IIP3 added, and the same bench with one term of the model set
to zero, each at every corner, against the transistors with the extracted core. The figure is
the row model_gain's, |model gain - transistor gain| at 2.44 GHz in dB, with a limit of
1 dB.

| corner | in place | without Cn2 | without Cn2 and its wiring across | without Cn1 | without the extracted wiring |
|---|---|---|---|---|---|
| tt_027C_1v80 | 0.02 | 0.26 | 0.28 | 2.14 (fails) | 1.56 (fails) |
| ss_085C_1v71 | 0.08 | 0.45 | 0.48 | 2.25 (fails) | 1.94 (fails) |
| ss_n40C_1v71 | 0.14 | 0.23 | 0.26 | 2.13 (fails) | 2.18 (fails) |
| ff_n40C_1v89 | 0.09 | 0.10 | 0.12 | 2.04 (fails) | 1.24 (fails) |
| ff_085C_1v71 | 0.11 | 0.30 | 0.32 | 1.94 (fails) | 1.03 (fails) |
<!-- end model_terms -->

<!-- begin linearity_model -->
## The model against the transistors

Made by `make sweep-model` on commit bac3b63 with uncommitted changes, from the run

```
signoff sim sweeps/model.toml model_linearity model_no_cn2 model_no_cn2_wiring model_no_cn1 model_no_wiring --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model
```

Gain and NF at 2.44 GHz and input P1dB of the model and of the transistors (extracted core),
each at every corner, from the model bench, and the model's input IP3 from
two tones at 2.44 and 2.45 GHz of -40 and -34 dBm each, as the iip3 bench drives the
transistors. The transistors' IIP3 at tt_027C_1v80 is in the section Linearity on the
transistors.

| corner | gain, model | gain, transistors | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors | P1dB, model less transistors | IIP3, model |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 19.53 dB | 19.51 dB | 3.25 dB | 3.29 dB | -17.0 dBm | -17.4 dBm | +0.4 dB | -6.8 dBm |
| ss_085C_1v71 | 19.01 dB | 19.09 dB | 4.41 dB | 4.46 dB | -15.8 dBm | -16.0 dBm | +0.3 dB | -5.1 dBm |
| ss_n40C_1v71 | 19.52 dB | 19.38 dB | 3.01 dB | 3.08 dB | -18.5 dBm | -19.0 dBm | +0.4 dB | -8.1 dBm |
| ff_n40C_1v89 | 20.09 dB | 20.00 dB | 2.18 dB | 2.20 dB | -18.3 dBm | -18.7 dBm | +0.4 dB | -8.1 dBm |
| ff_085C_1v71 | 18.70 dB | 18.82 dB | 3.57 dB | 3.57 dB | -15.2 dBm | -15.7 dBm | +0.4 dB | -5.1 dBm |

The transfer of each compressed device, fitted from its own sweep at the same run: the power
alpha and the operating point x in knee widths, the misfit over the sweep as a share of the
bias current, and the largest error of the gate-drive shift by which the model moves the
transfer for a drain or body step, as a share of that shift, over currents of 0.1 to 3 times
the bias.

| corner | device | alpha | x | rms misfit | worst misfit | drain -0.3 V, +0.3 V | body -0.2 V, +0.2 V |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | M1 | 1.296 | -0.29 | 0.65% | 2.03% | 26%, 17% | 12%, 33% |
| tt_027C_1v80 | M2 | 1.219 | -0.00 | 0.21% | 0.77% | 5%, 1% | 11%, 11% |
| tt_027C_1v80 | M3 | 1.204 | 0.52 | 0.59% | 1.21% | 30%, 21% | 9%, 13% |
| ss_085C_1v71 | M1 | 1.229 | -0.59 | 0.62% | 1.76% | 8%, 5% | 11%, 22% |
| ss_085C_1v71 | M2 | 1.181 | -0.17 | 0.23% | 0.82% | 6%, 2% | 10%, 12% |
| ss_085C_1v71 | M3 | 1.160 | 0.36 | 0.41% | 0.79% | 30%, 9% | 8%, 12% |
| ss_n40C_1v71 | M1 | 1.469 | -0.09 | 0.65% | 1.96% | 19%, 18% | 11%, 17% |
| ss_n40C_1v71 | M2 | 1.289 | -0.00 | 0.22% | 0.73% | 3%, 1% | 10%, 12% |
| ss_n40C_1v71 | M3 | 1.280 | 0.50 | 0.62% | 1.26% | 19%, 19% | 8%, 10% |
| ff_n40C_1v89 | M1 | 1.259 | -0.34 | 0.70% | 2.35% | 44%, 21% | 12%, 20% |
| ff_n40C_1v89 | M2 | 1.267 | 0.17 | 0.26% | 0.89% | 4%, 1% | 14%, 13% |
| ff_n40C_1v89 | M3 | 1.193 | 0.55 | 0.80% | 1.60% | 52%, 34% | 12%, 16% |
| ff_085C_1v71 | M1 | 1.190 | -0.42 | 0.77% | 2.54% | 37%, 19% | 13%, 26% |
| ff_085C_1v71 | M2 | 1.174 | 0.05 | 0.27% | 0.91% | 8%, 2% | 12%, 12% |
| ff_085C_1v71 | M3 | 1.116 | 0.36 | 0.70% | 1.40% | 44%, 28% | 12%, 19% |
<!-- end linearity_model -->

<!-- begin linearity_transistors -->
## Linearity on the transistors

Made by `make sweep-linearity` with `signoff sim sweeps/linearity.toml p1db_curve iip3 --corner tt_027C_1v80 -j 2 --out build/linearity` at commit 2194050 with uncommitted changes, in 2.8 minutes. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package. The input power is the available power from the 100-ohm source, of one tone in the two-tone run.

Figures at tt_027C_1v80:

| figure | value |
|---|---|
| small-signal gain, -40 dBm | 19.51 dB |
| input P1dB | -17.30 dBm |
| output power at P1dB, into 4 kohm | -14.81 dBm |
| IIP3, worse side | -7.10 dBm |
| IIP3 from the product at 2.43 GHz | -7.05 dBm |
| IIP3 from the product at 2.46 GHz | -7.10 dBm |
| slope of the products, dB a dB | 3.020 and 3.019 |
| slope of the fundamental, dB a dB | 0.994 |
| third-order products at -40 and -34 dBm a tone | -66.0 and -53.8 dBc |
| IIP3 less input P1dB | 10.20 dB |

The compression curve, 1 dB steps from -40 to -6 dBm with a 10 ns record at each, is kept in `doc/p1db_transistors.csv` and drawn in `doc/p1db.png`. The output power is the power of the differential fundamental in the mixer model's 4 kohm.

Both runs gave their figures.

The Verilog-A model's P1dB and IIP3 at every corner are in the section The model against the transistors.
<!-- end linearity_transistors -->

<!-- begin p1db_long -->
## Compression under a held tone

Made by `make sweep-p1db-long` with `signoff sim sweeps/linearity.toml p1db_long --corner tt_027C_1v80,ss_n40C_1v71 -j 2 --out build/p1db_long` at commit 54b4b7b, in 27.4 minutes. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each input power (-40, -24, -22, -20, -18 and -10 dBm) is held for 600 ns from the operating point at rest, at tt_027C_1v80 and ss_n40C_1v71. Each corner runs as one ngspice process of one thread, and the two corners run at once. The first cycles are the 10 that end at 10 ns, where the p1db bench measures, and the last cycles are the 10 that end at 600 ns. Gain, supply current and the mean of each bias net are taken over both. IB1 and IB2 are the bias block's outputs to the core, G1R is the stage-1 gate bias behind Rb, and B2 is the stage-2 tail gate. The tables give each bias net's departure from rest over the first and over the last cycles.

The bias is taken to hold where every bias net ends the tone within 1 mV of rest at every power.

| corner | input P1dB, first cycles | input P1dB, last cycles | largest gain change up to P1dB | farthest bias net from rest, last cycles | bias |
|---|---|---|---|---|---|
| tt_027C_1v80 | -17.69 dBm | -17.51 dBm | 0.099 dB | IB2, -0.16 mV at -10 dBm | holds |
| ss_n40C_1v71 | -18.95 dBm | -18.38 dBm | 0.133 dB | IB2, -0.18 mV at -10 dBm | holds |

At tt_027C_1v80 the bias holds: every bias net ends within 1 mV of rest, the farthest being IB2 at -0.16 mV (-10 dBm). Over the first cycles B2 lies -8.61 mV from rest (-10 dBm), and over the last 200 ns the largest change of a bias net is -0.045 mV (IB1, -10 dBm). The P1dB of the last cycles is +0.18 dB from that of the first, and the gain up to the P1dB changes by at most 0.099 dB between them. The p1db bench, which measures over the first cycles, reads the P1dB 0.18 dB low here, on the safe side.

At ss_n40C_1v71 the bias holds: every bias net ends within 1 mV of rest, the farthest being IB2 at -0.18 mV (-10 dBm). Over the first cycles B2 lies -10.76 mV from rest (-10 dBm), and over the last 200 ns the largest change of a bias net is -0.104 mV (IB1, -10 dBm). The P1dB of the last cycles is +0.58 dB from that of the first, and the gain up to the P1dB changes by at most 0.133 dB between them. The p1db bench, which measures over the first cycles, reads the P1dB 0.58 dB low here, on the safe side.

The bias holds at both corners.

### tt_027C_1v80

At rest: supply current 7.648 mA, IB1 1.3382 V, IB2 1.0721 V, G1R 0.7104 V, B2 1.0721 V.

| input power | gain, first | gain, last | supply current, first and last | IB1 | IB2 | G1R | B2 |
|---|---|---|---|---|---|---|---|
| -40.0 dBm | 19.505 dB | 19.506 dB | 7.652 and 7.653 mA | +0.00 and -0.00 mV | -0.01 and +0.00 mV | -0.00 and +0.00 mV | -0.02 and +0.00 mV |
| -24.0 dBm | 19.323 dB | 19.353 dB | 7.803 and 7.826 mA | +0.06 and +0.00 mV | -0.27 and +0.00 mV | -0.01 and -0.00 mV | -0.61 and +0.01 mV |
| -22.0 dBm | 19.207 dB | 19.253 dB | 7.893 and 7.929 mA | +0.10 and +0.00 mV | -0.42 and -0.00 mV | -0.02 and -0.00 mV | -0.96 and -0.00 mV |
| -20.0 dBm | 19.015 dB | 19.084 dB | 8.034 and 8.090 mA | +0.16 and +0.00 mV | -0.66 and -0.01 mV | -0.03 and -0.00 mV | -1.49 and -0.01 mV |
| -18.0 dBm | 18.683 dB | 18.782 dB | 8.255 and 8.339 mA | +0.25 and +0.00 mV | -1.01 and -0.01 mV | -0.04 and -0.00 mV | -2.28 and -0.01 mV |
| -10.0 dBm | 14.100 dB | 14.311 dB | 10.767 and 11.128 mA | +1.29 and -0.06 mV | -3.85 and -0.16 mV | -0.23 and -0.05 mV | -8.61 and -0.14 mV |

### ss_n40C_1v71

At rest: supply current 5.470 mA, IB1 1.5077 V, IB2 1.0365 V, G1R 0.7637 V, B2 1.0365 V.

| input power | gain, first | gain, last | supply current, first and last | IB1 | IB2 | G1R | B2 |
|---|---|---|---|---|---|---|---|
| -40.0 dBm | 19.363 dB | 19.367 dB | 5.476 and 5.478 mA | +0.00 and -0.00 mV | -0.01 and +0.00 mV | -0.00 and +0.00 mV | -0.02 and +0.00 mV |
| -24.0 dBm | 19.115 dB | 19.180 dB | 5.688 and 5.717 mA | +0.10 and +0.00 mV | -0.40 and +0.00 mV | -0.02 and -0.00 mV | -0.91 and +0.01 mV |
| -22.0 dBm | 18.949 dB | 19.045 dB | 5.811 and 5.856 mA | +0.15 and +0.00 mV | -0.63 and -0.01 mV | -0.04 and -0.00 mV | -1.41 and -0.01 mV |
| -20.0 dBm | 18.653 dB | 18.786 dB | 6.001 and 6.070 mA | +0.23 and +0.00 mV | -0.95 and -0.01 mV | -0.06 and -0.00 mV | -2.15 and -0.01 mV |
| -18.0 dBm | 18.099 dB | 18.270 dB | 6.288 and 6.392 mA | +0.36 and +0.00 mV | -1.41 and -0.02 mV | -0.09 and -0.01 mV | -3.17 and -0.02 mV |
| -10.0 dBm | 12.391 dB | 12.680 dB | 9.288 and 9.715 mA | +1.62 and -0.10 mV | -4.85 and -0.18 mV | -0.44 and -0.08 mV | -10.76 and -0.10 mV |
<!-- end p1db_long -->

<!-- begin model_fault -->
## The model under a planted fault

Made by `make sweep-model` on commit bac3b63 with uncommitted changes, on a temporary copy of the tree with
tests/faults/ib1_mirror_width_slip.patch applied, from the run

```
signoff sim sweeps/model.toml model --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model_fault
```

The second IB1 mirror unit of the bias block is written w=13.6 in place of w=136. The model is
fitted again from the faulted circuit at each corner and run against its transistors.

| corner | gain, model | gain, transistors | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors | P1dB, model less transistors |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 17.91 dB | 17.87 dB | 3.97 dB | 4.01 dB | -14.3 dBm | -15.0 dBm | +0.7 dB |
| ss_085C_1v71 | 16.86 dB | 16.92 dB | 5.58 dB | 5.65 dB | -12.2 dBm | -12.9 dBm | +0.7 dB |
| ss_n40C_1v71 | 17.61 dB | 17.45 dB | 3.82 dB | 3.91 dB | -15.4 dBm | -15.9 dBm | +0.5 dB |
| ff_n40C_1v89 | 18.97 dB | 18.87 dB | 2.53 dB | 2.56 dB | -16.9 dBm | -17.3 dBm | +0.5 dB |
| ff_085C_1v71 | 17.43 dB | 17.53 dB | 4.17 dB | 4.17 dB | -13.3 dBm | -13.9 dBm | +0.6 dB |
<!-- end model_fault -->

<!-- begin overload_recovery -->
## Recovery after a strong tone

Made by `make sweep-overload` with `signoff sim sweeps/overload.toml overload_recovery --corner tt_027C_1v80,ff_n40C_1v89 -j 2 --out build/overload` at commit 2194050 with uncommitted changes, in 16.7 minutes. The core is drawn and extracted, and the other four blocks are schematics.

A tone at 2.44 GHz is held for 1 us from rest, at each power in turn, and the amplifier then runs 1 us without it. The supply current is taken as recovered once it stays within 1% of rest, and GP, GN, IB1, IB2, G1R and B2 once each stays within 1 mV of rest. Times are counted from the end of the tone. The amplifier has no gain step yet, so both tones meet the high-gain mode.

| corner | tone | supply current at rest | in the last cycles of the tone | supply current recovered after | slowest bias net | recovered after |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | -10 dBm | 7.648 mA | 11.150 mA | 212.6 ns | GN | 307.9 ns |
| tt_027C_1v80 | 0 dBm | 7.648 mA | 14.890 mA | 296.8 ns | GN | 392.5 ns |
| ff_n40C_1v89 | -10 dBm | 8.294 mA | 12.199 mA | 192.5 ns | GP | 242.0 ns |
| ff_n40C_1v89 | 0 dBm | 8.294 mA | 17.791 mA | 290.3 ns | GP | 342.3 ns |

Every quantity came back within the record.

### tt_027C_1v80, -10 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 7.648 mA | +45.80% | +0.001% | 212.6 ns |
| GP | 0.7104 V | +0.95 mV | +0.00 mV | 307.7 ns |
| GN | 0.7104 V | +0.91 mV | +0.00 mV | 307.9 ns |
| IB1 | 1.3382 V | -0.18 mV | -0.00 mV | 74.7 ns |
| IB2 | 1.0721 V | +0.02 mV | +0.00 mV | 45.7 ns |
| G1R | 0.7104 V | -0.04 mV | +0.00 mV | 1.1 ns |
| B2 | 1.0721 V | +0.29 mV | +0.00 mV | 75.0 ns |

### tt_027C_1v80, 0 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 7.648 mA | +94.69% | +0.002% | 296.8 ns |
| GP | 0.7104 V | +6.66 mV | +0.01 mV | 391.6 ns |
| GN | 0.7104 V | +6.82 mV | +0.01 mV | 392.5 ns |
| IB1 | 1.3382 V | -2.00 mV | -0.00 mV | 159.2 ns |
| IB2 | 1.0721 V | -0.65 mV | +0.00 mV | 65.7 ns |
| G1R | 0.7104 V | -0.47 mV | +0.00 mV | 1.4 ns |
| B2 | 1.0721 V | -0.26 mV | +0.00 mV | 105.6 ns |

### ff_n40C_1v89, -10 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 8.294 mA | +47.08% | +0.000% | 192.5 ns |
| GP | 0.6955 V | +0.83 mV | +0.00 mV | 242.0 ns |
| GN | 0.6955 V | +0.77 mV | +0.00 mV | 241.9 ns |
| IB1 | 1.2662 V | -0.31 mV | -0.00 mV | 86.7 ns |
| IB2 | 1.0442 V | -0.40 mV | -0.00 mV | 24.8 ns |
| G1R | 0.6955 V | -0.09 mV | -0.00 mV | 1.1 ns |
| B2 | 1.0442 V | -0.40 mV | -0.00 mV | 52.1 ns |

### ff_n40C_1v89, 0 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 8.294 mA | +114.49% | +0.000% | 290.3 ns |
| GP | 0.6955 V | +10.34 mV | +0.00 mV | 342.3 ns |
| GN | 0.6955 V | +6.65 mV | +0.00 mV | 337.1 ns |
| IB1 | 1.2662 V | -3.89 mV | -0.00 mV | 184.4 ns |
| IB2 | 1.0442 V | -1.59 mV | +0.00 mV | 39.3 ns |
| G1R | 0.6955 V | -0.81 mV | +0.00 mV | 2.1 ns |
| B2 | 1.0442 V | -1.37 mV | +0.00 mV | 104.0 ns |
<!-- end overload_recovery -->

<!-- begin package -->
## Package

Made by `make sweep-package` on commit bac3b63 with uncommitted changes, from the run

```
signoff sim sweeps/pelvane.toml package --corner tt_027C_1v80,ff_n40C_1v89 --samples 0 -j 2 --out build/sweeps/package
```

with its folders in `build/sweeps/package`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each condition is a variant of pelvane_package made at run time in the run folder, with one bond wire (VDD, VSS or VSS1, stage 1's own ground) at 0, 0.5, 1, 1.5 or 2 nH and the other two at the cell's own value, and every wire keeps its series resistance. The 0 nH points are simulated as written, since ngspice takes an inductor of 0 H. The nominal row has every wire at the cell's value and stands for that point of each wire's sweep. K and abs(delta) are the least and greatest from 0.1 to 20 GHz, the span of the package rows, and S11 the greatest over 2.400 to 2.4835 GHz, from the sp bench. Gain is the least over the band from the ac_wide bench, and NF is at 2.44 GHz from the noise bench. A figure that misses its row is marked in bold. The bounds are those of the locked limits, with K and abs(delta) taken to 20 GHz: k_dm at least 1, delta_dm at most 1, k_cm at least 1, delta_cm at most 1, s11 at most -7 dB, gain at least 16 dB, nf at most 4.5 dB.

### tt_027C_1v80

| wire swept | L (nH) | K, differential | abs(delta), differential | K, common mode | abs(delta), common mode | S11 (dB) | gain (dB) | NF (dB) | common-mode K least at (GHz) | rows hold |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 1 each | 1587 | 0.549 | 1.07 | 0.631 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VDD | 0 | 1587 | 0.549 | 5.04 | 0.425 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VDD | 0.5 | 1587 | 0.549 | 1.14 | 0.473 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VDD | 1.5 | 1587 | 0.549 | 1.05 | 0.691 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VDD | 2 | 1587 | 0.549 | 1.04 | 0.722 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VSS | 0 | 1587 | 0.549 | 6.99 | 0.554 | -14.31 | 19.47 | 3.29 | 3.5 | yes |
| VSS | 0.5 | 1587 | 0.549 | 1.11 | 0.521 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VSS | 1.5 | 1587 | 0.549 | 1.05 | 0.677 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VSS | 2 | 1587 | 0.549 | 1.05 | 0.701 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VSS1 | 0 | 1587 | 0.549 | 3.28 | 0.605 | -14.31 | 19.47 | 3.29 | 11.5 | yes |
| VSS1 | 0.5 | 1587 | 0.549 | 1.11 | 0.513 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VSS1 | 1.5 | 1587 | 0.549 | 1.05 | 0.679 | -14.31 | 19.47 | 3.29 | 20.0 | yes |
| VSS1 | 2 | 1587 | 0.549 | 1.05 | 0.704 | -14.31 | 19.47 | 3.29 | 20.0 | yes |

### ff_n40C_1v89

| wire swept | L (nH) | K, differential | abs(delta), differential | K, common mode | abs(delta), common mode | S11 (dB) | gain (dB) | NF (dB) | common-mode K least at (GHz) | rows hold |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 1 each | 646 | 0.488 | 1.07 | 0.628 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VDD | 0 | 646 | 0.488 | 5.14 | 0.356 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VDD | 0.5 | 646 | 0.488 | 1.16 | 0.471 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VDD | 1.5 | 646 | 0.488 | 1.05 | 0.687 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VDD | 2 | 646 | 0.488 | 1.05 | 0.717 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VSS | 0 | 646 | 0.488 | 5.09 | 0.490 | -13.67 | 19.96 | 2.20 | 4.0 | yes |
| VSS | 0.5 | 646 | 0.488 | 1.12 | 0.516 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VSS | 1.5 | 646 | 0.488 | 1.06 | 0.674 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VSS | 2 | 646 | 0.488 | 1.06 | 0.697 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VSS1 | 0 | 646 | 0.488 | 2.64 | 0.552 | -13.67 | 19.96 | 2.20 | 4.7 | yes |
| VSS1 | 0.5 | 646 | 0.488 | 1.13 | 0.505 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VSS1 | 1.5 | 646 | 0.488 | 1.06 | 0.677 | -13.67 | 19.96 | 2.20 | 20.0 | yes |
| VSS1 | 2 | 646 | 0.488 | 1.05 | 0.701 | -13.67 | 19.96 | 2.20 | 20.0 | yes |

Every row holds in every condition that was measured.
<!-- end package -->
