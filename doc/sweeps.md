# Pelvane sweeps

The sections below are written by the make targets named in each, from the runs they
name. Each target rewrites its own section and leaves the others as they are.

<!-- begin frequency -->
## Frequency

Made by `make sweep-frequency` on commit dbb7f75, from the run

```
signoff sim sweeps/pelvane.toml ac_wide noise_wide sp_wide --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 --samples 0 -j 2 --out build/sweeps/frequency
```

with its folders in `build/sweeps/frequency`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Gain is the differential voltage at the mixer input over half the source voltage. NF is from .noise with the source at 290 K, and S11, S12 and K are differential, with 100-ohm ports. Each bench sweeps 1 to 4 GHz in steps of 0.5 MHz, so that both band edges are points of the sweep, and a figure between two points is interpolated linearly. The corners are those of the sign-off configuration.

### Gain (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 | least in band | peak (GHz) | peak |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 6.23 | 17.33 | 19.87 | 19.91 | 19.89 | 15.75 | 2.65 | 19.87 | 2.447 | 19.91 |
| ss_085C_1v71 | 4.31 | 16.68 | 19.60 | 19.56 | 19.43 | 13.02 | -1.67 | 19.43 | 2.398 | 19.60 |
| ss_n40C_1v71 | 4.85 | 17.03 | 19.92 | 19.89 | 19.78 | 13.70 | -0.82 | 19.78 | 2.405 | 19.92 |
| ff_n40C_1v89 | 8.87 | 18.33 | 20.22 | 20.27 | 20.29 | 17.89 | 7.00 | 20.22 | 2.489 | 20.29 |
| ff_085C_1v71 | 6.66 | 16.90 | 19.03 | 19.08 | 19.09 | 16.22 | 4.97 | 19.03 | 2.472 | 19.09 |

### Noise figure (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 7.65 | 3.64 | 3.15 | 3.18 | 3.23 | 5.52 | 13.57 |
| ss_085C_1v71 | 9.96 | 4.78 | 4.21 | 4.28 | 4.40 | 7.94 | 17.53 |
| ss_n40C_1v71 | 7.74 | 3.33 | 2.89 | 2.94 | 3.02 | 5.86 | 14.78 |
| ff_n40C_1v89 | 5.09 | 2.50 | 2.15 | 2.15 | 2.17 | 3.29 | 9.21 |
| ff_085C_1v71 | 7.87 | 4.05 | 3.49 | 3.50 | 3.53 | 5.35 | 12.60 |

### S11 (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.32 | -3.72 | -13.04 | -14.77 | -16.32 | -4.77 | -0.98 |
| ss_085C_1v71 | -0.22 | -3.09 | -9.99 | -10.39 | -10.35 | -3.17 | -0.72 |
| ss_n40C_1v71 | -0.23 | -3.05 | -10.23 | -10.87 | -11.09 | -3.46 | -0.77 |
| ff_n40C_1v89 | -0.45 | -4.28 | -12.51 | -14.35 | -16.98 | -7.55 | -1.40 |
| ff_085C_1v71 | -0.38 | -4.15 | -14.06 | -16.60 | -20.47 | -6.11 | -1.22 |

### S12 and K from 1 to 4 GHz

| corner | greatest S12 (dB) | least K | at (GHz) |
|---|---|---|---|
| tt_027C_1v80 | -89.4 | 3291 | 2.69 |
| ss_085C_1v71 | -101.8 | 14206 | 2.55 |
| ss_n40C_1v71 | -102.7 | 15118 | 2.56 |
| ff_n40C_1v89 | -79.1 | 911 | 2.94 |
| ff_085C_1v71 | -78.5 | 1020 | 2.90 |

![Gain and noise figure](gain_nf.png)

![S11](s11.png)

![K and S12](k.png)
<!-- end frequency -->

<!-- begin mismatch -->
## Mismatch

Made by `make sweep-mismatch` on commit dbb7f75, from the run

```
signoff sim sweeps/pelvane.toml ac noise sp --corner tt_027C_1v80 --samples 20 -j 2 --out build/sweeps/mismatch
```

with its folders in `build/sweeps/mismatch`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each of the 20 samples is one fixed-seed draw of the kit's mismatch models at tt_027C_1v80, with the seed that its deck sets, and the nominal run has mismatch off. Gain is the least over 2.400 to 2.4835 GHz from the ac bench, NF is at 2.44 GHz from the noise bench, and S11 is the greatest in the band from the sp bench. The drain currents of M1 and M2 are those of one side, from the ac bench's operating point. Sigma is that of the samples (n - 1), and worst is the least gain and the greatest NF and S11.

| run | seed | gain (dB) | NF (dB) | S11 (dB) | M1 current (mA) | M2 current (mA) |
|---|---|---|---|---|---|---|
| nominal | mismatch off | 19.87 | 3.18 | -13.04 | 1.247 | 1.226 |
| sample 1 | 1 | 19.36 | 3.35 | -12.53 | 1.144 | 1.123 |
| sample 2 | 2 | 20.81 | 2.92 | -13.71 | 1.415 | 1.514 |
| sample 3 | 3 | 20.04 | 3.13 | -13.18 | 1.292 | 1.269 |
| sample 4 | 4 | 20.32 | 3.06 | -13.17 | 1.262 | 1.424 |
| sample 5 | 5 | 20.31 | 3.05 | -13.40 | 1.366 | 1.294 |
| sample 6 | 6 | 19.95 | 3.14 | -13.15 | 1.272 | 1.332 |
| sample 7 | 7 | 19.85 | 3.18 | -13.09 | 1.242 | 1.239 |
| sample 8 | 8 | 19.70 | 3.24 | -12.89 | 1.217 | 1.148 |
| sample 9 | 9 | 19.63 | 3.25 | -12.83 | 1.191 | 1.162 |
| sample 10 | 10 | 19.54 | 3.27 | -12.76 | 1.195 | 1.151 |
| sample 11 | 11 | 18.91 | 3.47 | -12.31 | 1.090 | 0.996 |
| sample 12 | 12 | 20.38 | 3.02 | -13.53 | 1.394 | 1.294 |
| sample 13 | 13 | 19.38 | 3.36 | -12.42 | 1.128 | 1.150 |
| sample 14 | 14 | 19.33 | 3.36 | -12.68 | 1.180 | 0.992 |
| sample 15 | 15 | 19.79 | 3.20 | -12.99 | 1.251 | 1.190 |
| sample 16 | 16 | 20.11 | 3.11 | -13.21 | 1.306 | 1.288 |
| sample 17 | 17 | 19.81 | 3.15 | -13.27 | 1.306 | 1.172 |
| sample 18 | 18 | 20.35 | 3.05 | -13.27 | 1.324 | 1.393 |
| sample 19 | 19 | 19.73 | 3.26 | -12.73 | 1.164 | 1.270 |
| sample 20 | 20 | 19.33 | 3.40 | -12.35 | 1.073 | 1.210 |
| mean |  | 19.83 | 3.20 | -12.97 | 1.241 | 1.230 |
| sigma |  | 0.463 | 0.145 | 0.394 | 0.0964 | 0.1303 |
| worst |  | 18.91 (sample 11) | 3.47 (sample 11) | -12.31 (sample 11) |  |  |

Against the binding rows:

- gain at least 16 dB: 20 of 20 samples hold
- NF at most 4.5 dB: 20 of 20 samples hold
- S11 at most -7 dB: 20 of 20 samples hold
<!-- end mismatch -->

<!-- begin coils -->
## Coils

Made by `make sweep-coils` on commit dbb7f75, from the run

```
signoff sim sweeps/pelvane.toml coils --corner tt_027C_1v80,ss_085C_1v71 --samples 0 -j 2 --out build/sweeps/coils
```

with its folders in `build/sweeps/coils`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each condition is a variant of pelvane_coils made at run time in the run folder, with q_gate (the Q of Lg), q_coil (the Q of Ls and Ld together, which share it) or a capacitor from D2P and from D2N to VDD, across each Ld and its series loss. The Q values are 30% below and above the cell's. Gain is the least over 2.400 to 2.4835 GHz from the ac_wide bench, NF is at 2.44 GHz from the noise bench, and peak is the frequency of the greatest gain. ss_085C_1v71 is the noise corner. The rows are gain at least 16 dB and NF at most 4.5 dB, at both corners.

### tt_027C_1v80

| condition | Q of Lg | Q of Ls and Ld | C across each Ld (fF) | gain (dB) | NF (dB) | peak (GHz) | rows hold |
|---|---|---|---|---|---|---|---|
| nominal | 20 | 12 | 0 | 19.87 | 3.18 | 2.447 | yes |
| q gate low | 14 | 12 | 0 | 19.53 | 3.49 | 2.443 | yes |
| q gate high | 26 | 12 | 0 | 20.06 | 3.00 | 2.450 | yes |
| q coil low | 20 | 8.4 | 0 | 19.29 | 3.27 | 2.449 | yes |
| q coil high | 20 | 15.6 | 0 | 20.21 | 3.13 | 2.447 | yes |
| c coil 40f | 20 | 12 | 40 | 20.03 | 3.18 | 2.407 | yes |
| c coil 80f | 20 | 12 | 80 | 19.97 | 3.18 | 2.362 | yes |
| c coil 120f | 20 | 12 | 120 | 19.74 | 3.20 | 2.316 | yes |
| all low | 14 | 8.4 | 120 | 18.77 | 3.61 | 2.317 | yes |

### ss_085C_1v71

| condition | Q of Lg | Q of Ls and Ld | C across each Ld (fF) | gain (dB) | NF (dB) | peak (GHz) | rows hold |
|---|---|---|---|---|---|---|---|
| nominal | 20 | 12 | 0 | 19.43 | 4.28 | 2.398 | yes |
| q gate low | 14 | 12 | 0 | 19.03 | 4.65 | 2.394 | no |
| q gate high | 26 | 12 | 0 | 19.65 | 4.08 | 2.400 | yes |
| q coil low | 20 | 8.4 | 0 | 18.73 | 4.40 | 2.397 | yes |
| q coil high | 20 | 15.6 | 0 | 19.82 | 4.22 | 2.398 | yes |
| c coil 40f | 20 | 12 | 40 | 19.36 | 4.30 | 2.355 | yes |
| c coil 80f | 20 | 12 | 80 | 19.05 | 4.32 | 2.310 | yes |
| c coil 120f | 20 | 12 | 120 | 18.53 | 4.35 | 2.263 | yes |
| all low | 14 | 8.4 | 120 | 17.48 | 4.84 | 2.264 | no |

The rows hold at every coil capacitance swept, up to 120 fF across each Ld, so the largest allowed lies beyond the sweep. The lowest Q of Lg at which the rows still hold at both corners is 20. The rows hold at every Q of Ls and Ld swept, down to 8.4, so the lowest allowed lies beyond the sweep. With both Q values 30% low and the largest capacitance across each Ld at once (all low), the rows do not all hold. The least margin is -0.34 dB of NF, at ss_085C_1v71 in the condition all low.
<!-- end coils -->

<!-- begin neutralization -->
## Neutralization

Made by `make sweep-neutralization` on commit dbb7f75, from the run

```
signoff sim sweeps/pelvane.toml neutralization --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71 --samples 0 -j 2 --out build/sweeps/neutralization
```

with its folders in `build/sweeps/neutralization`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

The four Cn MIMs are taken out of the extracted core by their nets (top plate on one gate, bottom plate on the opposite drain), and their wiring and its extracted capacitance stay. The same benches then run on the core as extracted and on the core without Cn: gain from the ac_wide bench, S11, S12 and K (differential) from the sp bench and NF from the noise bench.

| corner | Cn | gain, least in band (dB) | S11, greatest in band (dB) | S12, greatest in band (dB) | K, least over 0.1 to 10 GHz | at (GHz) | NF at 2.44 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | in place | 19.87 | -13.04 | -90.7 | 3296 | 2.66 | 3.18 |
| tt_027C_1v80 | removed | 17.33 | -15.04 | -60.9 | 128 | 2.82 | 3.79 |
| ss_085C_1v71 | in place | 19.43 | -9.99 | -102.4 | 14257 | 2.51 | 4.28 |
| ss_085C_1v71 | removed | 16.87 | -18.35 | -58.5 | 126 | 2.66 | 5.00 |
| ss_n40C_1v71 | in place | 19.78 | -10.23 | -103.4 | 15184 | 2.51 | 2.94 |
| ss_n40C_1v71 | removed | 17.11 | -17.79 | -59.0 | 125 | 2.66 | 3.52 |

Over the three corners, taking Cn out changes the least gain by -2.66 to -2.54 dB, the NF by +0.58 to +0.72 dB and the greatest S12 by +29.8 to +44.4 dB.
<!-- end neutralization -->

<!-- begin model_terms -->
## Model terms left out

Made by `make sweep-model` on commit dbb7f75, from the run

```
signoff sim sweeps/model.toml model_linearity model_no_cn2 model_no_cn2_wiring model_no_cn1 model_no_wiring --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model
```

The model bench with the model's IIP3 added, and the same bench with one term of the model set
to zero, each at every corner, against the transistors with the extracted core. The figure is
the row model_gain's, |model gain - transistor gain| at 2.44 GHz in dB, with a limit of
1 dB.

| corner | in place | without Cn2 | without Cn2 and its wiring across | without Cn1 | without the extracted wiring |
|---|---|---|---|---|---|
| tt_027C_1v80 | 0.02 | 0.26 | 0.29 | 2.24 (fails) | 1.22 (fails) |
| ss_085C_1v71 | 0.10 | 0.47 | 0.49 | 2.40 (fails) | 1.52 (fails) |
| ss_n40C_1v71 | 0.13 | 0.25 | 0.27 | 2.28 (fails) | 1.76 (fails) |
| ff_n40C_1v89 | 0.09 | 0.10 | 0.11 | 2.09 (fails) | 0.96 |
| ff_085C_1v71 | 0.12 | 0.30 | 0.32 | 1.98 (fails) | 0.75 |
<!-- end model_terms -->

<!-- begin linearity_model -->
## The model against the transistors

Made by `make sweep-model` on commit dbb7f75, from the run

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
| tt_027C_1v80 | 19.93 dB | 19.91 dB | 3.15 dB | 3.18 dB | -17.3 dBm | -17.7 dBm | +0.4 dB | -7.2 dBm |
| ss_085C_1v71 | 19.51 dB | 19.60 dB | 4.24 dB | 4.28 dB | -16.2 dBm | -16.6 dBm | +0.4 dB | -5.6 dBm |
| ss_n40C_1v71 | 20.03 dB | 19.89 dB | 2.88 dB | 2.94 dB | -19.0 dBm | -19.4 dBm | +0.4 dB | -8.6 dBm |
| ff_n40C_1v89 | 20.36 dB | 20.27 dB | 2.13 dB | 2.15 dB | -18.7 dBm | -19.0 dBm | +0.4 dB | -8.4 dBm |
| ff_085C_1v71 | 18.95 dB | 19.07 dB | 3.51 dB | 3.50 dB | -15.4 dBm | -15.9 dBm | +0.4 dB | -5.3 dBm |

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
| ss_085C_1v71 | M1 | 1.229 | -0.59 | 0.62% | 1.75% | 8%, 5% | 11%, 22% |
| ss_085C_1v71 | M2 | 1.181 | -0.17 | 0.23% | 0.82% | 6%, 2% | 10%, 12% |
| ss_085C_1v71 | M3 | 1.160 | 0.36 | 0.41% | 0.79% | 30%, 9% | 8%, 12% |
| ss_n40C_1v71 | M1 | 1.467 | -0.09 | 0.65% | 1.96% | 19%, 18% | 11%, 17% |
| ss_n40C_1v71 | M2 | 1.289 | -0.00 | 0.22% | 0.73% | 3%, 1% | 10%, 12% |
| ss_n40C_1v71 | M3 | 1.280 | 0.50 | 0.62% | 1.26% | 19%, 19% | 8%, 10% |
| ff_n40C_1v89 | M1 | 1.262 | -0.35 | 0.70% | 2.36% | 44%, 21% | 12%, 20% |
| ff_n40C_1v89 | M2 | 1.267 | 0.17 | 0.26% | 0.89% | 4%, 1% | 14%, 13% |
| ff_n40C_1v89 | M3 | 1.193 | 0.55 | 0.80% | 1.60% | 52%, 34% | 12%, 16% |
| ff_085C_1v71 | M1 | 1.193 | -0.43 | 0.77% | 2.55% | 37%, 19% | 13%, 26% |
| ff_085C_1v71 | M2 | 1.173 | 0.05 | 0.27% | 0.91% | 8%, 2% | 12%, 12% |
| ff_085C_1v71 | M3 | 1.116 | 0.36 | 0.70% | 1.40% | 44%, 28% | 12%, 19% |
<!-- end linearity_model -->

<!-- begin linearity_transistors -->
## Linearity on the transistors

Made by `make sweep-linearity` with `signoff sim sweeps/linearity.toml p1db_curve iip3 --corner tt_027C_1v80 -j 2 --out build/linearity` at commit dbb7f75, in 2.3 minutes. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package. The input power is the available power from the 100-ohm source, of one tone in the two-tone run.

Figures at tt_027C_1v80:

| figure | value |
|---|---|
| small-signal gain, -40 dBm | 19.90 dB |
| input P1dB | -17.68 dBm |
| output power at P1dB, into 4 kohm | -14.79 dBm |
| IIP3, worse side | -7.49 dBm |
| IIP3 from the product at 2.43 GHz | -7.43 dBm |
| IIP3 from the product at 2.46 GHz | -7.49 dBm |
| slope of the products, dB a dB | 3.016 and 3.016 |
| slope of the fundamental, dB a dB | 0.993 |
| third-order products at -40 and -34 dBm a tone | -65.2 and -53.0 dBc |
| IIP3 less input P1dB | 10.19 dB |

The compression curve, 1 dB steps from -40 to -6 dBm with a 10 ns record at each, is kept in `doc/p1db_transistors.csv` and drawn in `doc/p1db.png`. The output power is the power of the differential fundamental in the mixer model's 4 kohm.

Both runs gave their figures.

The Verilog-A model's P1dB and IIP3 at every corner are in the section The model against the transistors.
<!-- end linearity_transistors -->

<!-- begin p1db_long -->
## Compression under a held tone

Made by `make sweep-p1db-long` with `signoff sim sweeps/linearity.toml p1db_long --corner tt_027C_1v80,ss_n40C_1v71 -j 2 --out build/p1db_long` at commit dbb7f75, in 24.1 minutes. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each input power (-40, -24, -22, -20, -18 and -10 dBm) is held for 600 ns from the operating point at rest, at tt_027C_1v80 and ss_n40C_1v71. Each corner runs as one ngspice process of one thread, and the two corners run at once. The first cycles are the 10 that end at 10 ns, where the p1db bench measures, and the last cycles are the 10 that end at 600 ns. Gain, supply current and the mean of each bias net are taken over both. IB1 and IB2 are the bias block's outputs to the core, G1R is the stage-1 gate bias behind Rb, and B2 is the stage-2 tail gate. The tables give each bias net's departure from rest over the first and over the last cycles.

The bias is taken to hold where every bias net ends the tone within 1 mV of rest at every power.

| corner | input P1dB, first cycles | input P1dB, last cycles | largest gain change up to P1dB | farthest bias net from rest, last cycles | bias |
|---|---|---|---|---|---|
| tt_027C_1v80 | -17.85 dBm | -17.68 dBm | 0.097 dB | IB1, -0.15 mV at -10 dBm | holds |
| ss_n40C_1v71 | -19.41 dBm | -18.96 dBm | 0.131 dB | IB1, -0.23 mV at -10 dBm | holds |

At tt_027C_1v80 the bias holds: every bias net ends within 1 mV of rest, the farthest being IB1 at -0.15 mV (-10 dBm). Over the first cycles B2 lies -7.62 mV from rest (-10 dBm), and over the last 200 ns the largest change of a bias net is -0.037 mV (IB1, -10 dBm). The P1dB of the last cycles is +0.17 dB from that of the first, and the gain up to the P1dB changes by at most 0.097 dB between them. The p1db bench, which measures over the first cycles, reads the P1dB 0.17 dB low here, on the safe side.

At ss_n40C_1v71 the bias holds: every bias net ends within 1 mV of rest, the farthest being IB1 at -0.23 mV (-10 dBm). Over the first cycles B2 lies -9.52 mV from rest (-10 dBm), and over the last 200 ns the largest change of a bias net is -0.088 mV (IB1, -10 dBm). The P1dB of the last cycles is +0.45 dB from that of the first, and the gain up to the P1dB changes by at most 0.131 dB between them. The p1db bench, which measures over the first cycles, reads the P1dB 0.45 dB low here, on the safe side.

The bias holds at both corners.

### tt_027C_1v80

At rest: supply current 7.653 mA, IB1 1.3361 V, IB2 1.0721 V, G1R 0.7105 V, B2 1.0721 V.

| input power | gain, first | gain, last | supply current, first and last | IB1 | IB2 | G1R | B2 |
|---|---|---|---|---|---|---|---|
| -40.0 dBm | 19.905 dB | 19.906 dB | 7.657 and 7.658 mA | +0.00 and -0.00 mV | -0.01 and +0.00 mV | -0.00 and +0.00 mV | -0.01 and +0.00 mV |
| -24.0 dBm | 19.705 dB | 19.735 dB | 7.814 and 7.838 mA | +0.06 and -0.00 mV | -0.24 and +0.00 mV | -0.01 and -0.00 mV | -0.55 and +0.01 mV |
| -22.0 dBm | 19.577 dB | 19.624 dB | 7.908 and 7.945 mA | +0.09 and -0.00 mV | -0.38 and -0.00 mV | -0.02 and -0.00 mV | -0.87 and -0.00 mV |
| -20.0 dBm | 19.365 dB | 19.434 dB | 8.056 and 8.112 mA | +0.14 and -0.00 mV | -0.60 and -0.00 mV | -0.03 and -0.00 mV | -1.35 and -0.00 mV |
| -18.0 dBm | 18.995 dB | 19.092 dB | 8.285 and 8.370 mA | +0.23 and -0.01 mV | -0.91 and -0.01 mV | -0.04 and -0.01 mV | -2.07 and -0.01 mV |
| -10.0 dBm | 14.192 dB | 14.385 dB | 10.873 and 11.234 mA | +1.11 and -0.15 mV | -3.40 and -0.15 mV | -0.23 and -0.08 mV | -7.62 and -0.10 mV |

### ss_n40C_1v71

At rest: supply current 5.484 mA, IB1 1.4953 V, IB2 1.0365 V, G1R 0.7641 V, B2 1.0365 V.

| input power | gain, first | gain, last | supply current, first and last | IB1 | IB2 | G1R | B2 |
|---|---|---|---|---|---|---|---|
| -40.0 dBm | 19.880 dB | 19.884 dB | 5.490 and 5.492 mA | +0.00 and -0.00 mV | -0.01 and +0.00 mV | -0.00 and +0.00 mV | -0.02 and +0.00 mV |
| -24.0 dBm | 19.597 dB | 19.662 dB | 5.713 and 5.742 mA | +0.08 and -0.00 mV | -0.37 and +0.00 mV | -0.02 and -0.00 mV | -0.83 and +0.01 mV |
| -22.0 dBm | 19.406 dB | 19.502 dB | 5.842 and 5.888 mA | +0.13 and -0.00 mV | -0.57 and -0.00 mV | -0.03 and -0.00 mV | -1.28 and -0.00 mV |
| -20.0 dBm | 19.065 dB | 19.196 dB | 6.042 and 6.111 mA | +0.21 and -0.01 mV | -0.86 and -0.01 mV | -0.05 and -0.01 mV | -1.95 and -0.01 mV |
| -18.0 dBm | 18.435 dB | 18.597 dB | 6.343 and 6.447 mA | +0.32 and -0.01 mV | -1.27 and -0.02 mV | -0.08 and -0.01 mV | -2.85 and -0.02 mV |
| -10.0 dBm | 12.495 dB | 12.758 dB | 9.432 and 9.864 mA | +1.38 and -0.23 mV | -4.29 and -0.15 mV | -0.42 and -0.12 mV | -9.52 and -0.02 mV |
<!-- end p1db_long -->

<!-- begin model_fault -->
## The model under a planted fault

Made by `make sweep-model` on commit dbb7f75, on a temporary copy of the tree with
tests/faults/ib1_mirror_width_slip.patch applied, from the run

```
signoff sim sweeps/model.toml model --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model_fault
```

The second IB1 mirror unit of the bias block is written w=13.6 in place of w=136. The model is
fitted again from the faulted circuit at each corner and run against its transistors.

| corner | gain, model | gain, transistors | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors | P1dB, model less transistors |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 18.29 dB | 18.26 dB | 3.84 dB | 3.88 dB | -14.7 dBm | -15.4 dBm | +0.7 dB |
| ss_085C_1v71 | 17.35 dB | 17.43 dB | 5.37 dB | 5.43 dB | -12.7 dBm | -13.3 dBm | +0.6 dB |
| ss_n40C_1v71 | 18.12 dB | 17.97 dB | 3.66 dB | 3.73 dB | -15.8 dBm | -16.5 dBm | +0.7 dB |
| ff_n40C_1v89 | 19.23 dB | 19.12 dB | 2.48 dB | 2.51 dB | -17.1 dBm | -17.6 dBm | +0.4 dB |
| ff_085C_1v71 | 17.65 dB | 17.76 dB | 4.11 dB | 4.11 dB | -13.4 dBm | -14.0 dBm | +0.6 dB |
<!-- end model_fault -->

<!-- begin overload_recovery -->
## Recovery after a strong tone

Made by `make sweep-overload` with `signoff sim sweeps/overload.toml overload_recovery --corner tt_027C_1v80,ff_n40C_1v89 -j 2 --out build/overload` at commit dbb7f75, in 14.7 minutes. The core is drawn and extracted, and the other four blocks are schematics.

A tone at 2.44 GHz is held for 1 us from rest, at each power in turn, and the amplifier then runs 1 us without it. The supply current is taken as recovered once it stays within 1% of rest, and GP, GN, IB1, IB2, G1R and B2 once each stays within 1 mV of rest. Times are counted from the end of the tone. The amplifier has no gain step yet, so both tones meet the high-gain mode.

| corner | tone | supply current at rest | in the last cycles of the tone | supply current recovered after | slowest bias net | recovered after |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | -10 dBm | 7.653 mA | 11.266 mA | 211.4 ns | GP | 305.2 ns |
| tt_027C_1v80 | 0 dBm | 7.653 mA | 14.879 mA | 286.1 ns | GP | 383.6 ns |
| ff_n40C_1v89 | -10 dBm | 8.265 mA | 12.260 mA | 187.3 ns | GP | 236.2 ns |
| ff_n40C_1v89 | 0 dBm | 8.265 mA | 17.847 mA | 282.7 ns | GP | 333.1 ns |

Every quantity came back within the record.

### tt_027C_1v80, -10 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 7.653 mA | +47.22% | +0.001% | 211.4 ns |
| GP | 0.7105 V | +1.43 mV | +0.00 mV | 305.2 ns |
| GN | 0.7105 V | +1.15 mV | +0.00 mV | 303.0 ns |
| IB1 | 1.3361 V | -0.30 mV | -0.00 mV | 64.7 ns |
| IB2 | 1.0721 V | +0.02 mV | -0.00 mV | 40.5 ns |
| G1R | 0.7105 V | -0.07 mV | -0.00 mV | 1.1 ns |
| B2 | 1.0721 V | +0.27 mV | -0.00 mV | 68.6 ns |

### tt_027C_1v80, 0 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 7.653 mA | +94.43% | +0.002% | 286.1 ns |
| GP | 0.7105 V | +9.02 mV | +0.00 mV | 383.6 ns |
| GN | 0.7105 V | +5.76 mV | +0.00 mV | 373.8 ns |
| IB1 | 1.3361 V | -3.34 mV | -0.00 mV | 139.5 ns |
| IB2 | 1.0721 V | -0.59 mV | -0.00 mV | 59.0 ns |
| G1R | 0.7105 V | -0.90 mV | -0.00 mV | 1.3 ns |
| B2 | 1.0721 V | -0.16 mV | +0.00 mV | 95.2 ns |

### ff_n40C_1v89, -10 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 8.265 mA | +48.34% | +0.000% | 187.3 ns |
| GP | 0.6947 V | +0.85 mV | +0.00 mV | 236.2 ns |
| GN | 0.6947 V | +0.79 mV | +0.00 mV | 235.1 ns |
| IB1 | 1.2858 V | -0.41 mV | -0.00 mV | 49.3 ns |
| IB2 | 1.0442 V | -0.41 mV | -0.00 mV | 19.4 ns |
| G1R | 0.6947 V | -0.14 mV | -0.00 mV | 1.0 ns |
| B2 | 1.0442 V | -0.40 mV | -0.00 mV | 45.1 ns |

### ff_n40C_1v89, 0 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 8.265 mA | +115.94% | +0.000% | 282.7 ns |
| GP | 0.6947 V | +11.35 mV | +0.00 mV | 333.1 ns |
| GN | 0.6947 V | +8.80 mV | +0.00 mV | 328.9 ns |
| IB1 | 1.2858 V | -5.53 mV | -0.00 mV | 143.5 ns |
| IB2 | 1.0442 V | -1.44 mV | -0.00 mV | 31.0 ns |
| G1R | 0.6947 V | -1.57 mV | -0.00 mV | 1.0 ns |
| B2 | 1.0442 V | -1.25 mV | -0.00 mV | 91.9 ns |
<!-- end overload_recovery -->

<!-- begin package -->
## Package

Made by `make sweep-package` on commit dbb7f75, from the run

```
signoff sim sweeps/pelvane.toml package --corner tt_027C_1v80,ff_n40C_1v89 --samples 0 -j 2 --out build/sweeps/package
```

with its folders in `build/sweeps/package`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each condition is a variant of pelvane_package made at run time in the run folder, with one bond wire (VDD, VSS or VSS1, stage 1's own ground) at 0, 0.5, 1, 1.5 or 2 nH and the other two at the cell's own value, and every wire keeps its series resistance. The 0 nH points are simulated as written, since ngspice takes an inductor of 0 H. The nominal row has every wire at the cell's value and stands for that point of each wire's sweep. K and abs(delta) are the least and greatest from 0.1 to 20 GHz, the span of the package rows, and S11 the greatest over 2.400 to 2.4835 GHz, from the sp bench. Gain is the least over the band from the ac_wide bench, and NF is at 2.44 GHz from the noise bench. A figure that misses its row is marked in bold. The bounds are those of the locked limits, with K and abs(delta) taken to 20 GHz: k_dm at least 1, delta_dm at most 1, k_cm at least 1, delta_cm at most 1, s11 at most -7 dB, gain at least 16 dB, nf at most 4.5 dB.

### tt_027C_1v80

| wire swept | L (nH) | K, differential | abs(delta), differential | K, common mode | abs(delta), common mode | S11 (dB) | gain (dB) | NF (dB) | common-mode K least at (GHz) | rows hold |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 1 each | 3296 | 0.549 | 1.07 | 0.630 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VDD | 0 | 3295 | 0.549 | 4.98 | 0.424 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VDD | 0.5 | 3296 | 0.549 | 1.14 | 0.471 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VDD | 1.5 | 3296 | 0.549 | 1.05 | 0.690 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VDD | 2 | 3296 | 0.549 | 1.04 | 0.721 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VSS | 0 | 3297 | 0.549 | 6.78 | 0.556 | -13.04 | 19.87 | 3.18 | 3.5 | yes |
| VSS | 0.5 | 3297 | 0.549 | 1.11 | 0.520 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VSS | 1.5 | 3296 | 0.549 | 1.05 | 0.676 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VSS | 2 | 3296 | 0.549 | 1.05 | 0.700 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VSS1 | 0 | 3295 | 0.549 | 3.21 | 0.607 | -13.04 | 19.87 | 3.18 | 4.2 | yes |
| VSS1 | 0.5 | 3295 | 0.549 | 1.11 | 0.512 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VSS1 | 1.5 | 3297 | 0.549 | 1.05 | 0.678 | -13.04 | 19.87 | 3.18 | 20.0 | yes |
| VSS1 | 2 | 3297 | 0.549 | 1.05 | 0.703 | -13.04 | 19.87 | 3.18 | 20.0 | yes |

### ff_n40C_1v89

| wire swept | L (nH) | K, differential | abs(delta), differential | K, common mode | abs(delta), common mode | S11 (dB) | gain (dB) | NF (dB) | common-mode K least at (GHz) | rows hold |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 1 each | 912 | 0.488 | 1.07 | 0.626 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VDD | 0 | 912 | 0.488 | 5.09 | 0.355 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VDD | 0.5 | 912 | 0.488 | 1.16 | 0.468 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VDD | 1.5 | 912 | 0.488 | 1.05 | 0.685 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VDD | 2 | 912 | 0.488 | 1.05 | 0.715 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VSS | 0 | 913 | 0.488 | 4.5 | 0.491 | -12.51 | 20.22 | 2.15 | 4.0 | yes |
| VSS | 0.5 | 913 | 0.488 | 1.12 | 0.513 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VSS | 1.5 | 912 | 0.488 | 1.06 | 0.672 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VSS | 2 | 912 | 0.488 | 1.06 | 0.696 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VSS1 | 0 | 912 | 0.488 | 2.58 | 0.554 | -12.51 | 20.22 | 2.15 | 4.7 | yes |
| VSS1 | 0.5 | 912 | 0.488 | 1.13 | 0.503 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VSS1 | 1.5 | 913 | 0.488 | 1.06 | 0.675 | -12.51 | 20.22 | 2.15 | 20.0 | yes |
| VSS1 | 2 | 913 | 0.488 | 1.05 | 0.700 | -12.51 | 20.22 | 2.15 | 20.0 | yes |

Every row holds in every condition that was measured.
<!-- end package -->
