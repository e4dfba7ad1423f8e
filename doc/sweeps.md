# Pelvane sweeps

The sections below are written by the make targets named in each, from the runs they
name. Each target rewrites its own section and leaves the others as they are.

<!-- begin frequency -->
## Frequency

Made by `make sweep-frequency` on commit fed10a0, from the run

```
signoff sim sweeps/pelvane.toml ac_wide noise_wide sp_wide --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 --samples 0 -j 2 --out build/sweeps/frequency
```

with its folders in `build/sweeps/frequency`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Gain is the differential voltage at the mixer input over half the source voltage. NF is from .noise with the source at 290 K, and S11, S12 and K are differential, with 100-ohm ports. Each bench sweeps 1 to 4 GHz in steps of 0.5 MHz, so that both band edges are points of the sweep, and a figure between two points is interpolated linearly. The corners are those of the sign-off configuration.

### Gain (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 | least in band | peak (GHz) | peak |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 7.99 | 18.63 | 20.84 | 20.85 | 20.82 | 16.78 | 3.93 | 20.82 | 2.432 | 20.86 |
| ss_085C_1v71 | 5.94 | 17.85 | 20.51 | 20.46 | 20.33 | 14.19 | -0.36 | 20.33 | 2.394 | 20.51 |
| ss_n40C_1v71 | 6.62 | 18.36 | 20.94 | 20.90 | 20.78 | 14.92 | 0.58 | 20.78 | 2.397 | 20.94 |
| ff_n40C_1v89 | 10.77 | 19.70 | 21.25 | 21.27 | 21.26 | 18.78 | 8.13 | 21.25 | 2.455 | 21.27 |
| ff_085C_1v71 | 8.38 | 18.14 | 19.91 | 19.93 | 19.91 | 17.02 | 6.03 | 19.91 | 2.444 | 19.93 |

### Noise figure (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 6.63 | 3.23 | 2.88 | 2.91 | 2.97 | 5.03 | 12.56 |
| ss_085C_1v71 | 8.83 | 4.33 | 3.90 | 3.97 | 4.08 | 7.27 | 16.42 |
| ss_n40C_1v71 | 6.66 | 2.94 | 2.62 | 2.67 | 2.74 | 5.23 | 13.59 |
| ff_n40C_1v89 | 4.29 | 2.17 | 1.93 | 1.94 | 1.96 | 3.02 | 8.48 |
| ff_085C_1v71 | 6.86 | 3.59 | 3.21 | 3.23 | 3.27 | 5.02 | 11.86 |

### S11 (dB)

| corner | 1 | 2 | 2.4 | 2.44 | 2.4835 | 3 | 4 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.37 | -4.12 | -13.25 | -14.68 | -15.77 | -5.03 | -1.08 |
| ss_085C_1v71 | -0.25 | -3.24 | -9.64 | -10.04 | -10.11 | -3.49 | -0.82 |
| ss_n40C_1v71 | -0.26 | -3.27 | -9.98 | -10.53 | -10.74 | -3.75 | -0.86 |
| ff_n40C_1v89 | -0.55 | -4.96 | -14.26 | -16.47 | -19.79 | -7.57 | -1.49 |
| ff_085C_1v71 | -0.45 | -4.75 | -15.57 | -18.27 | -21.95 | -6.20 | -1.31 |

### S12 and K from 1 to 4 GHz

| corner | greatest S12 (dB) | least K | at (GHz) |
|---|---|---|---|
| tt_027C_1v80 | -90.4 | 3302 | 2.69 |
| ss_085C_1v71 | -101.0 | 11621 | 2.55 |
| ss_n40C_1v71 | -102.0 | 12141 | 2.55 |
| ff_n40C_1v89 | -79.8 | 879 | 2.94 |
| ff_085C_1v71 | -79.2 | 1e+03 | 2.89 |

![Gain and noise figure](gain_nf.png)

![S11](s11.png)

![K and S12](k.png)
<!-- end frequency -->

<!-- begin mismatch -->
## Mismatch

Made by `make sweep-mismatch` on commit fed10a0, from the run

```
signoff sim sweeps/pelvane.toml ac noise sp --corner tt_027C_1v80 --samples 20 -j 2 --out build/sweeps/mismatch
```

with its folders in `build/sweeps/mismatch`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each of the 20 samples is one fixed-seed draw of the kit's mismatch models at tt_027C_1v80, with the seed that its deck sets, and the nominal run has mismatch off. Gain is the least over 2.400 to 2.4835 GHz from the ac bench, NF is at 2.44 GHz from the noise bench, and S11 is the greatest in the band from the sp bench. The drain currents of M1 and M2 are those of one side, from the ac bench's operating point. Sigma is that of the samples (n - 1), and worst is the least gain and the greatest NF and S11.

| run | seed | gain (dB) | NF (dB) | S11 (dB) | M1 current (mA) | M2 current (mA) |
|---|---|---|---|---|---|---|
| nominal | mismatch off | 20.82 | 2.91 | -13.25 | 1.250 | 1.143 |
| sample 1 | 1 | 21.43 | 2.71 | -14.12 | 1.461 | 1.271 |
| sample 2 | 2 | 20.38 | 3.06 | -12.69 | 1.118 | 1.108 |
| sample 3 | 3 | 22.08 | 2.59 | -14.41 | 1.584 | 1.406 |
| sample 4 | 4 | 21.23 | 2.80 | -13.77 | 1.386 | 1.140 |
| sample 5 | 5 | 20.99 | 2.90 | -13.27 | 1.256 | 1.149 |
| sample 6 | 6 | 21.72 | 2.68 | -14.18 | 1.509 | 1.256 |
| sample 7 | 7 | 21.25 | 2.79 | -13.69 | 1.351 | 1.215 |
| sample 8 | 8 | 20.13 | 3.10 | -12.65 | 1.143 | 1.012 |
| sample 9 | 9 | 20.35 | 3.04 | -12.87 | 1.169 | 1.053 |
| sample 10 | 10 | 18.75 | 3.59 | -11.24 | 0.891 | 0.850 |
| sample 11 | 11 | 21.45 | 2.74 | -13.85 | 1.388 | 1.302 |
| sample 12 | 12 | 20.29 | 3.08 | -12.56 | 1.111 | 1.122 |
| sample 13 | 13 | 20.10 | 3.17 | -12.28 | 1.074 | 1.022 |
| sample 14 | 14 | 20.29 | 3.05 | -12.86 | 1.169 | 1.073 |
| sample 15 | 15 | 21.23 | 2.77 | -13.87 | 1.405 | 1.158 |
| sample 16 | 16 | 20.17 | 3.11 | -12.61 | 1.119 | 1.051 |
| sample 17 | 17 | 20.86 | 2.88 | -13.38 | 1.270 | 1.202 |
| sample 18 | 18 | 21.29 | 2.77 | -13.66 | 1.375 | 1.198 |
| sample 19 | 19 | 21.25 | 2.84 | -13.38 | 1.278 | 1.261 |
| sample 20 | 20 | 21.25 | 2.77 | -13.85 | 1.417 | 1.200 |
| mean |  | 20.82 | 2.92 | -13.26 | 1.274 | 1.152 |
| sigma |  | 0.761 | 0.230 | 0.780 | 0.1729 | 0.1238 |
| worst |  | 18.75 (sample 10) | 3.59 (sample 10) | -11.24 (sample 10) |  |  |

Against the binding rows:

- gain at least 16 dB: 20 of 20 samples hold
- NF at most 4.5 dB: 20 of 20 samples hold
- S11 at most -7 dB: 20 of 20 samples hold
<!-- end mismatch -->

<!-- begin coils -->
## Coils

Made by `make sweep-coils` on commit fed10a0, from the run

```
signoff sim sweeps/pelvane.toml coils --corner tt_027C_1v80,ss_085C_1v71 --samples 0 -j 2 --out build/sweeps/coils
```

with its folders in `build/sweeps/coils`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each condition is a variant of pelvane_coils made at run time in the run folder, with q_gate (the Q of Lg), q_coil (the Q of Ls and Ld together, which share it) or a capacitor from D2P and from D2N to VDD, across each Ld and its series loss. The Q values are 30% below and above the cell's. Gain is the least over 2.400 to 2.4835 GHz from the ac_wide bench, NF is at 2.44 GHz from the noise bench, and peak is the frequency of the greatest gain. ss_085C_1v71 is the noise corner. The rows are gain at least 16 dB and NF at most 4.5 dB, at both corners.

### tt_027C_1v80

| condition | Q of Lg | Q of Ls and Ld | C across each Ld (fF) | gain (dB) | NF (dB) | peak (GHz) | rows hold |
|---|---|---|---|---|---|---|---|
| nominal | 20 | 12 | 0 | 20.82 | 2.91 | 2.432 | yes |
| q gate low | 14 | 12 | 0 | 20.49 | 3.20 | 2.428 | yes |
| q gate high | 26 | 12 | 0 | 21.00 | 2.75 | 2.434 | yes |
| q coil low | 20 | 8.4 | 0 | 20.24 | 2.99 | 2.433 | yes |
| q coil high | 20 | 15.6 | 0 | 21.14 | 2.87 | 2.431 | yes |
| c coil 40f | 20 | 12 | 40 | 20.95 | 2.91 | 2.390 | yes |
| c coil 80f | 20 | 12 | 80 | 20.89 | 2.92 | 2.344 | yes |
| c coil 120f | 20 | 12 | 120 | 20.67 | 2.93 | 2.297 | yes |
| all low | 14 | 8.4 | 120 | 19.73 | 3.30 | 2.298 | yes |

### ss_085C_1v71

| condition | Q of Lg | Q of Ls and Ld | C across each Ld (fF) | gain (dB) | NF (dB) | peak (GHz) | rows hold |
|---|---|---|---|---|---|---|---|
| nominal | 20 | 12 | 0 | 20.33 | 3.97 | 2.394 | yes |
| q gate low | 14 | 12 | 0 | 19.96 | 4.31 | 2.390 | yes |
| q gate high | 26 | 12 | 0 | 20.54 | 3.78 | 2.396 | yes |
| q coil low | 20 | 8.4 | 0 | 19.64 | 4.08 | 2.394 | yes |
| q coil high | 20 | 15.6 | 0 | 20.73 | 3.91 | 2.394 | yes |
| c coil 40f | 20 | 12 | 40 | 20.27 | 3.98 | 2.349 | yes |
| c coil 80f | 20 | 12 | 80 | 19.96 | 4.00 | 2.302 | yes |
| c coil 120f | 20 | 12 | 120 | 19.45 | 4.03 | 2.253 | yes |
| all low | 14 | 8.4 | 120 | 18.43 | 4.49 | 2.254 | yes |

The rows hold at every coil capacitance swept, up to 120 fF across each Ld, so the largest allowed lies beyond the sweep. The rows hold at every Q of Lg swept, down to 14, so the lowest allowed lies beyond the sweep. The rows hold at every Q of Ls and Ld swept, down to 8.4, so the lowest allowed lies beyond the sweep. With both Q values 30% low and the largest capacitance across each Ld at once (all low), the rows still hold. The least margin is 0.01 dB of NF, at ss_085C_1v71 in the condition all low.
<!-- end coils -->

<!-- begin neutralization -->
## Neutralization

Made by `make sweep-neutralization` on commit fed10a0, from the run

```
signoff sim sweeps/pelvane.toml neutralization --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71 --samples 0 -j 2 --out build/sweeps/neutralization
```

with its folders in `build/sweeps/neutralization`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

The four Cn MIMs are taken out of the extracted core by their nets (top plate on one gate, bottom plate on the opposite drain), and their wiring and its extracted capacitance stay. The same benches then run on the core as extracted and on the core without Cn: gain from the ac_wide bench, S11, S12 and K (differential) from the sp bench and NF from the noise bench.

| corner | Cn | gain, least in band (dB) | S11, greatest in band (dB) | S12, greatest in band (dB) | K, least over 0.1 to 10 GHz | at (GHz) | NF at 2.44 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | in place | 20.82 | -13.25 | -91.8 | 3306 | 2.66 | 2.91 |
| tt_027C_1v80 | removed | 18.25 | -15.45 | -61.3 | 121 | 2.82 | 3.43 |
| ss_085C_1v71 | in place | 20.33 | -9.64 | -101.7 | 11654 | 2.51 | 3.97 |
| ss_085C_1v71 | removed | 17.74 | -19.91 | -58.9 | 118 | 2.66 | 4.58 |
| ss_n40C_1v71 | in place | 20.78 | -9.98 | -102.7 | 12186 | 2.51 | 2.67 |
| ss_n40C_1v71 | removed | 18.08 | -18.66 | -59.5 | 116 | 2.66 | 3.15 |

Over the three corners, taking Cn out changes the least gain by -2.70 to -2.57 dB, the NF by +0.48 to +0.61 dB and the greatest S12 by +30.5 to +43.2 dB.
<!-- end neutralization -->

<!-- begin model_terms -->
## Model terms left out

Made by `make sweep-model` on commit fed10a0, from the run

```
signoff sim sweeps/model.toml model_linearity model_no_cn2 model_no_cn2_wiring model_no_cn1 model_no_wiring --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model
```

The model bench with the model's IIP3 added, and the same bench with one term of the model set
to zero, each at every corner, against the transistors with the extracted core. The figure is
the row model_gain's, |model gain - transistor gain| at 2.44 GHz in dB, with a limit of
1 dB.

| corner | in place | without Cn2 | without Cn2 and its wiring across | without Cn1 | without the extracted wiring |
|---|---|---|---|---|---|
| tt_027C_1v80 | 0.02 | 0.33 | 0.36 | 2.26 (fails) | 1.26 (fails) |
| ss_085C_1v71 | 0.18 | 0.60 | 0.63 | 2.43 (fails) | 1.51 (fails) |
| ss_n40C_1v71 | 0.09 | 0.35 | 0.38 | 2.30 (fails) | 1.79 (fails) |
| ff_n40C_1v89 | 0.10 | 0.11 | 0.13 | 2.12 (fails) | 1.06 (fails) |
| ff_085C_1v71 | 0.15 | 0.35 | 0.37 | 2.03 (fails) | 0.82 |
<!-- end model_terms -->

<!-- begin linearity_model -->
## The model against the transistors

Made by `make sweep-model` on commit fed10a0, from the run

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
| tt_027C_1v80 | 20.84 dB | 20.86 dB | 2.90 dB | 2.91 dB | -18.8 dBm | -19.3 dBm | +0.5 dB | -8.7 dBm |
| ss_085C_1v71 | 20.31 dB | 20.49 dB | 3.97 dB | 3.97 dB | -17.6 dBm | -18.0 dBm | +0.3 dB | -7.2 dBm |
| ss_n40C_1v71 | 20.99 dB | 20.90 dB | 2.63 dB | 2.67 dB | -20.4 dBm | -20.9 dBm | +0.5 dB | -10.2 dBm |
| ff_n40C_1v89 | 21.37 dB | 21.27 dB | 1.92 dB | 1.94 dB | -20.2 dBm | -20.6 dBm | +0.4 dB | -10.1 dBm |
| ff_085C_1v71 | 19.78 dB | 19.93 dB | 3.24 dB | 3.23 dB | -17.1 dBm | -17.6 dBm | +0.4 dB | -7.0 dBm |

The transfer of each compressed device, fitted from its own sweep at the same run: the power
alpha and the operating point x in knee widths, the misfit over the sweep as a share of the
bias current, and the largest error of the gate-drive shift by which the model moves the
transfer for a drain or body step, as a share of that shift, over currents of 0.1 to 3 times
the bias.

| corner | device | alpha | x | rms misfit | worst misfit | drain -0.3 V, +0.3 V | body -0.2 V, +0.2 V |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | M1 | 1.296 | -0.29 | 0.65% | 2.03% | 26%, 17% | 12%, 33% |
| tt_027C_1v80 | M2 | 1.224 | -0.07 | 0.21% | 0.76% | 5%, 1% | 11%, 11% |
| tt_027C_1v80 | M3 | 1.198 | 0.57 | 0.59% | 1.22% | 31%, 21% | 9%, 13% |
| ss_085C_1v71 | M1 | 1.228 | -0.59 | 0.62% | 1.75% | 8%, 5% | 11%, 22% |
| ss_085C_1v71 | M2 | 1.186 | -0.24 | 0.23% | 0.83% | 5%, 2% | 10%, 12% |
| ss_085C_1v71 | M3 | 1.156 | 0.41 | 0.40% | 0.79% | 32%, 10% | 8%, 12% |
| ss_n40C_1v71 | M1 | 1.463 | -0.08 | 0.65% | 1.94% | 19%, 19% | 11%, 17% |
| ss_n40C_1v71 | M2 | 1.293 | -0.05 | 0.22% | 0.72% | 3%, 1% | 10%, 12% |
| ss_n40C_1v71 | M3 | 1.273 | 0.56 | 0.61% | 1.26% | 20%, 19% | 8%, 10% |
| ff_n40C_1v89 | M1 | 1.261 | -0.35 | 0.70% | 2.36% | 44%, 21% | 12%, 20% |
| ff_n40C_1v89 | M2 | 1.273 | 0.11 | 0.24% | 0.87% | 4%, 1% | 14%, 12% |
| ff_n40C_1v89 | M3 | 1.185 | 0.59 | 0.80% | 1.63% | 52%, 35% | 12%, 16% |
| ff_085C_1v71 | M1 | 1.197 | -0.44 | 0.77% | 2.56% | 37%, 18% | 13%, 26% |
| ff_085C_1v71 | M2 | 1.181 | -0.04 | 0.26% | 0.92% | 7%, 2% | 12%, 11% |
| ff_085C_1v71 | M3 | 1.112 | 0.40 | 0.70% | 1.42% | 44%, 28% | 12%, 19% |
<!-- end linearity_model -->

<!-- begin linearity_transistors -->
## Linearity on the transistors

Made by `make sweep-linearity` with `signoff sim sweeps/linearity.toml p1db_curve iip3 --corner tt_027C_1v80 -j 2 --out build/linearity` at commit fed10a0, in 9.6 minutes. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package. The input power is the available power from the 100-ohm source, of one tone in the two-tone run.

Figures at tt_027C_1v80:

| figure | value |
|---|---|
| small-signal gain, -40 dBm | 20.85 dB |
| input P1dB | -19.22 dBm |
| output power at P1dB, into 4 kohm | -15.39 dBm |
| IIP3, worse side | -9.14 dBm |
| IIP3 from the product at 2.43 GHz | -9.11 dBm |
| IIP3 from the product at 2.46 GHz | -9.14 dBm |
| slope of the products, dB a dB | 3.026 and 3.026 |
| slope of the fundamental, dB a dB | 0.990 |
| third-order products at -40 and -34 dBm a tone | -61.9 and -49.7 dBc |
| IIP3 less input P1dB | 10.08 dB |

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

Made by `make sweep-model` on commit fed10a0, on a temporary copy of the tree with
tests/faults/ib1_mirror_width_slip.patch applied, from the run

```
signoff sim sweeps/model.toml model --corner tt_027C_1v80,ss_085C_1v71,ss_n40C_1v71,ff_n40C_1v89,ff_085C_1v71 -j 4 --out build/sweeps/model_fault
```

The second IB1 mirror unit of the bias block is written w=13.6 in place of w=136. The model is
fitted again from the faulted circuit at each corner and run against its transistors.

| corner | gain, model | gain, transistors | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors | P1dB, model less transistors |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 19.20 dB | 19.21 dB | 3.54 dB | 3.56 dB | -16.2 dBm | -17.0 dBm | +0.7 dB |
| ss_085C_1v71 | 18.15 dB | 18.32 dB | 5.04 dB | 5.04 dB | -14.1 dBm | -14.8 dBm | +0.7 dB |
| ss_n40C_1v71 | 19.09 dB | 18.99 dB | 3.34 dB | 3.38 dB | -17.4 dBm | -17.9 dBm | +0.5 dB |
| ff_n40C_1v89 | 20.23 dB | 20.12 dB | 2.24 dB | 2.26 dB | -18.8 dBm | -19.2 dBm | +0.4 dB |
| ff_085C_1v71 | 18.46 dB | 18.60 dB | 3.82 dB | 3.80 dB | -15.2 dBm | -15.7 dBm | +0.5 dB |
<!-- end model_fault -->

<!-- begin overload_recovery -->
## Recovery after a strong tone

Made by `make sweep-overload` with `signoff sim sweeps/overload.toml overload_recovery --corner tt_027C_1v80,ff_n40C_1v89 -j 2 --out build/overload` at commit 8f3cf3c, in 30.6 minutes. The core is drawn and extracted, and the other four blocks are schematics.

A tone at 2.44 GHz is held for 1 us from rest, at each power in turn, and the amplifier then runs 1 us without it. The supply current is taken as recovered once it stays within 1% of rest, and GP, GN, IB1, IB2, G1R and B2 once each stays within 1 mV of rest. Times are counted from the end of the tone. The amplifier has no gain step yet, so both tones meet the high-gain mode.

| corner | tone | supply current at rest | in the last cycles of the tone | supply current recovered after | slowest bias net | recovered after |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | -10 dBm | 7.628 mA | 11.054 mA | 260.2 ns | GP | 457.7 ns |
| tt_027C_1v80 | 0 dBm | 7.628 mA | 15.351 mA | 628.2 ns | GP | 829.5 ns |
| ff_n40C_1v89 | -10 dBm | 8.249 mA | 12.141 mA | 258.9 ns | GP | 361.9 ns |
| ff_n40C_1v89 | 0 dBm | 8.249 mA | 17.996 mA | 487.9 ns | GN | 601.1 ns |

Every quantity came back within the record.

### tt_027C_1v80, -10 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 7.628 mA | +44.91% | +0.046% | 260.2 ns |
| GP | 0.7106 V | +0.79 mV | +0.11 mV | 457.7 ns |
| GN | 0.7106 V | +0.80 mV | +0.10 mV | 456.0 ns |
| IB1 | 1.3364 V | -0.43 mV | -0.01 mV | 1.4 ns |
| IB2 | 1.0476 V | -0.65 mV | +0.00 mV | 25.9 ns |
| G1R | 0.7106 V | -0.16 mV | +0.00 mV | 1.1 ns |
| B2 | 1.0476 V | -0.56 mV | +0.00 mV | 49.3 ns |

### tt_027C_1v80, 0 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 7.628 mA | +101.24% | +0.212% | 628.2 ns |
| GP | 0.7106 V | +15.21 mV | +0.49 mV | 829.5 ns |
| GN | 0.7106 V | +14.02 mV | +0.47 mV | 820.5 ns |
| IB1 | 1.3364 V | -7.13 mV | -0.06 mV | 312.9 ns |
| IB2 | 1.0476 V | -3.21 mV | +0.00 mV | 20.6 ns |
| G1R | 0.7106 V | -2.03 mV | +0.00 mV | 5.5 ns |
| B2 | 1.0476 V | -0.42 mV | +0.01 mV | 53.0 ns |

### ff_n40C_1v89, -10 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 8.249 mA | +47.18% | +0.019% | 258.9 ns |
| GP | 0.6949 V | +0.96 mV | +0.03 mV | 361.9 ns |
| GN | 0.6949 V | +0.86 mV | +0.03 mV | 357.6 ns |
| IB1 | 1.2861 V | -0.85 mV | -0.00 mV | 22.4 ns |
| IB2 | 1.0238 V | -1.68 mV | +0.00 mV | 0.9 ns |
| G1R | 0.6949 V | -0.33 mV | -0.00 mV | 1.0 ns |
| B2 | 1.0238 V | -1.67 mV | +0.00 mV | 20.9 ns |

### ff_n40C_1v89, 0 dBm

| quantity | rest | last cycles of the tone, from rest | end of the record, from rest | within its band after the tone |
|---|---|---|---|---|
| supply current | 8.249 mA | +118.15% | +0.065% | 487.9 ns |
| GP | 0.6949 V | +3.17 mV | +0.10 mV | 576.2 ns |
| GN | 0.6949 V | +7.17 mV | +0.12 mV | 601.1 ns |
| IB1 | 1.2861 V | -7.99 mV | -0.01 mV | 196.6 ns |
| IB2 | 1.0238 V | -6.88 mV | +0.00 mV | 48.1 ns |
| G1R | 0.6949 V | -2.85 mV | +0.00 mV | 8.7 ns |
| B2 | 1.0238 V | -5.96 mV | +0.00 mV | 46.0 ns |
<!-- end overload_recovery -->

<!-- begin package -->
## Package

Made by `make sweep-package` on commit 40d26b5, from the run

```
signoff sim sweeps/pelvane.toml package --corner tt_027C_1v80,ff_n40C_1v89 --samples 0 -j 2 --out build/sweeps/package
```

with its folders in `build/sweeps/package`. The core is drawn and extracted (capacitance only), the other four blocks are schematics with their wire estimates, and the amplifier sits in its package.

Each condition is a variant of pelvane_package made at run time in the run folder, with one bond wire (VDD, VSS or VSS1, stage 1's own ground) at 0, 0.5, 1, 1.5 or 2 nH and the other two at the cell's own value, and every wire keeps its series resistance. The 0 nH points are simulated as written, since ngspice takes an inductor of 0 H. The nominal row has every wire at the cell's value and stands for that point of each wire's sweep. K and abs(delta) are the least and greatest from 0.1 to 20 GHz, the span of the package rows, and S11 the greatest over 2.400 to 2.4835 GHz, from the sp bench. Gain is the least over the band from the ac_wide bench, and NF is at 2.44 GHz from the noise bench. A figure that misses its row is marked in bold. The bounds are those of the locked limits, with K and abs(delta) taken to 20 GHz: k_dm at least 1, delta_dm at most 1, k_cm at least 1, delta_cm at most 1, s11 at most -7 dB, gain at least 16 dB, nf at most 4.5 dB.

### tt_027C_1v80

| wire swept | L (nH) | K, differential | abs(delta), differential | K, common mode | abs(delta), common mode | S11 (dB) | gain (dB) | NF (dB) | common-mode K least at (GHz) | rows hold |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 1 each | 3306 | 0.542 | 1.06 | 0.628 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VDD | 0 | 3305 | 0.542 | 4.75 | 0.414 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VDD | 0.5 | 3306 | 0.542 | 1.14 | 0.470 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VDD | 1.5 | 3306 | 0.542 | 1.05 | 0.688 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VDD | 2 | 3306 | 0.542 | 1.04 | 0.718 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VSS | 0 | 3308 | 0.542 | 8.91 | 0.548 | -13.25 | 20.82 | 2.91 | 3.8 | yes |
| VSS | 0.5 | 3308 | 0.542 | 1.1 | 0.519 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VSS | 1.5 | 3306 | 0.542 | 1.05 | 0.673 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VSS | 2 | 3306 | 0.542 | 1.05 | 0.697 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VSS1 | 0 | 3306 | 0.542 | 2.78 | 0.607 | -13.25 | 20.82 | 2.91 | 12.0 | yes |
| VSS1 | 0.5 | 3306 | 0.542 | 1.11 | 0.510 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VSS1 | 1.5 | 3307 | 0.542 | 1.05 | 0.676 | -13.25 | 20.82 | 2.91 | 20.0 | yes |
| VSS1 | 2 | 3308 | 0.542 | 1.05 | 0.701 | -13.25 | 20.82 | 2.91 | 20.0 | yes |

### ff_n40C_1v89

| wire swept | L (nH) | K, differential | abs(delta), differential | K, common mode | abs(delta), common mode | S11 (dB) | gain (dB) | NF (dB) | common-mode K least at (GHz) | rows hold |
|---|---|---|---|---|---|---|---|---|---|---|
| none | 1 each | 880 | 0.483 | 1.07 | 0.627 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VDD | 0 | 880 | 0.483 | 4.84 | 0.346 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VDD | 0.5 | 880 | 0.483 | 1.16 | 0.471 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VDD | 1.5 | 880 | 0.483 | 1.05 | 0.685 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VDD | 2 | 880 | 0.483 | 1.04 | 0.715 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VSS | 0 | 880 | 0.483 | 7.12 | 0.485 | -14.26 | 21.25 | 1.94 | 4.2 | yes |
| VSS | 0.5 | 880 | 0.483 | 1.12 | 0.515 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VSS | 1.5 | 880 | 0.483 | 1.06 | 0.672 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VSS | 2 | 880 | 0.483 | 1.05 | 0.695 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VSS1 | 0 | 880 | 0.483 | 2.39 | 0.557 | -14.26 | 21.25 | 1.94 | 5.0 | yes |
| VSS1 | 0.5 | 880 | 0.483 | 1.12 | 0.504 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VSS1 | 1.5 | 880 | 0.483 | 1.06 | 0.675 | -14.26 | 21.25 | 1.94 | 20.0 | yes |
| VSS1 | 2 | 880 | 0.483 | 1.05 | 0.700 | -14.26 | 21.25 | 1.94 | 20.0 | yes |

Every row holds in every condition that was measured.
<!-- end package -->
