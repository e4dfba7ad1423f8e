# Pelvane sweeps

The sections below are written by the make targets named in each, from the runs they
name. Each target rewrites its own section and leaves the others as they are.

<!-- begin linearity_transistors -->
## Linearity on the transistors

Made by `make sweep-linearity` with `signoff sim sweeps/linearity.toml p1db_curve iip3 --corner tt_027C_1v80 -j 2 --out build/linearity` at commit e0d79f0, in 2.0 minutes. The core is drawn and extracted, and the other four blocks are schematics. The input power is the available power from the 100-ohm source, of one tone in the two-tone run.

Figures at tt_027C_1v80:

| figure | value |
|---|---|
| small-signal gain, -40 dBm | 23.51 dB |
| input P1dB | -17.97 dBm |
| output power at P1dB, into 4 kohm | -11.48 dBm |
| IIP3, worse side | -8.36 dBm |
| IIP3 from the product at 2.43 GHz | -8.26 dBm |
| IIP3 from the product at 2.46 GHz | -8.36 dBm |
| slope of the products, dB a dB | 3.026 and 3.023 |
| slope of the fundamental, dB a dB | 0.993 |
| third-order products at -40 and -34 dBm a tone | -63.5 and -51.3 dBc |
| IIP3 less input P1dB | 9.61 dB |

The compression curve, 1 dB steps from -40 to -6 dBm with a 10 ns record at each, is kept in `doc/p1db_transistors.csv` and drawn in `doc/p1db.png`. The output power is the power of the differential fundamental in the mixer model's 4 kohm.

Both runs gave their figures.

The Verilog-A model's P1dB and IIP3 at every corner are not recorded yet.
<!-- end linearity_transistors -->

<!-- begin p1db_long -->
## Compression over a microsecond

Made by `make sweep-p1db-long` with `signoff sim sweeps/linearity.toml p1db_long --corner tt_027C_1v80,ss_n40C_1v71 -j 2 --out build/p1db_long` at commit 8bb32a3, in 60.1 minutes. The core is drawn and extracted, and the other four blocks are schematics.

Each input power is held for 1 us from the operating point at rest. The first cycles are the 10 that end at 10 ns, where the p1db bench measures, and the last cycles are the 10 that end at 1 us. Gain, supply current and the mean of each bias net are taken over both. IB1 and IB2 are the bias block's outputs to the core, G1R is the stage-1 gate bias behind Rb, and B2 is the stage-2 tail gate. The tables give each bias net's departure from rest over the first and over the last cycles.

The bias is taken to hold where every bias net ends the microsecond within 1 mV of rest at every power.

| corner | input P1dB, first cycles | input P1dB, last cycles | largest gain change up to P1dB | farthest bias net from rest, last cycles | bias |
|---|---|---|---|---|---|
| tt_027C_1v80 | -17.97 dBm | -17.83 dBm | 0.055 dB | B2, +0.46 mV at -10 dBm | holds |
| ss_n40C_1v71 | -19.54 dBm | -19.35 dBm | 0.065 dB | B2, +0.67 mV at -10 dBm | holds |

At tt_027C_1v80 the bias holds: every bias net ends within 1 mV of rest, the farthest being B2 at +0.46 mV (-10 dBm). Over the first cycles B2 lies -11.84 mV from rest (-10 dBm), and over the last 200 ns the largest change of a bias net is -0.013 mV (IB1, -10 dBm). The P1dB of the last cycles is +0.14 dB from that of the first, and the gain up to the P1dB changes by at most 0.055 dB between them. The p1db bench, which measures over the first cycles, reads the P1dB 0.14 dB low here, on the safe side.

At ss_n40C_1v71 the bias holds: every bias net ends within 1 mV of rest, the farthest being B2 at +0.67 mV (-10 dBm). Over the first cycles B2 lies -15.16 mV from rest (-10 dBm), and over the last 200 ns the largest change of a bias net is -0.028 mV (IB1, -10 dBm). The P1dB of the last cycles is +0.19 dB from that of the first, and the gain up to the P1dB changes by at most 0.065 dB between them. The p1db bench, which measures over the first cycles, reads the P1dB 0.19 dB low here, on the safe side.

The bias holds at both corners.

### tt_027C_1v80

At rest: supply current 7.317 mA, IB1 1.3349 V, IB2 1.1914 V, G1R 0.7096 V, B2 1.1914 V.

| input power | gain, first | gain, last | supply current, first and last | IB1 | IB2 | G1R | B2 |
|---|---|---|---|---|---|---|---|
| -40.0 dBm | 23.514 dB | 23.514 dB | 7.321 and 7.322 mA | +0.00 and -0.00 mV | -0.01 and +0.00 mV | -0.00 and +0.00 mV | -0.02 and +0.00 mV |
| -26.0 dBm | 23.392 dB | 23.403 dB | 7.420 and 7.429 mA | +0.02 and -0.00 mV | -0.20 and +0.00 mV | -0.00 and -0.00 mV | -0.45 and +0.00 mV |
| -24.0 dBm | 23.313 dB | 23.331 dB | 7.480 and 7.493 mA | +0.03 and -0.00 mV | -0.32 and +0.00 mV | -0.00 and -0.00 mV | -0.71 and +0.00 mV |
| -22.0 dBm | 23.180 dB | 23.207 dB | 7.574 and 7.595 mA | +0.04 and -0.00 mV | -0.51 and +0.00 mV | -0.01 and -0.00 mV | -1.11 and +0.00 mV |
| -20.0 dBm | 22.949 dB | 22.990 dB | 7.721 and 7.752 mA | +0.06 and -0.01 mV | -0.79 and +0.00 mV | -0.01 and -0.00 mV | -1.74 and +0.00 mV |
| -18.0 dBm | 22.524 dB | 22.579 dB | 7.946 and 7.994 mA | +0.09 and -0.01 mV | -1.22 and +0.00 mV | -0.02 and -0.01 mV | -2.68 and +0.01 mV |
| -16.0 dBm | 21.732 dB | 21.797 dB | 8.285 and 8.356 mA | +0.14 and -0.03 mV | -1.84 and +0.01 mV | -0.03 and -0.01 mV | -4.03 and +0.02 mV |
| -14.0 dBm | 20.455 dB | 20.525 dB | 8.778 and 8.881 mA | +0.20 and -0.06 mV | -2.67 and +0.02 mV | -0.05 and -0.02 mV | -5.84 and +0.05 mV |
| -12.0 dBm | 18.827 dB | 18.908 dB | 9.461 and 9.606 mA | +0.26 and -0.12 mV | -3.78 and +0.08 mV | -0.08 and -0.04 mV | -8.29 and +0.17 mV |
| -10.0 dBm | 17.033 dB | 17.137 dB | 10.380 and 10.576 mA | +0.33 and -0.24 mV | -5.40 and +0.21 mV | -0.13 and -0.08 mV | -11.84 and +0.46 mV |

### ss_n40C_1v71

At rest: supply current 5.361 mA, IB1 1.4967 V, IB2 1.1413 V, G1R 0.7647 V, B2 1.1413 V.

| input power | gain, first | gain, last | supply current, first and last | IB1 | IB2 | G1R | B2 |
|---|---|---|---|---|---|---|---|
| -40.0 dBm | 23.268 dB | 23.269 dB | 5.367 and 5.367 mA | +0.00 and -0.00 mV | -0.01 and +0.00 mV | -0.00 and -0.00 mV | -0.02 and +0.00 mV |
| -26.0 dBm | 23.099 dB | 23.121 dB | 5.501 and 5.511 mA | +0.02 and -0.00 mV | -0.27 and +0.00 mV | -0.01 and -0.00 mV | -0.59 and +0.00 mV |
| -24.0 dBm | 22.987 dB | 23.020 dB | 5.581 and 5.596 mA | +0.03 and -0.00 mV | -0.42 and +0.00 mV | -0.01 and -0.00 mV | -0.92 and +0.00 mV |
| -22.0 dBm | 22.792 dB | 22.840 dB | 5.705 and 5.729 mA | +0.05 and -0.00 mV | -0.65 and +0.00 mV | -0.01 and -0.00 mV | -1.43 and +0.00 mV |
| -20.0 dBm | 22.427 dB | 22.492 dB | 5.895 and 5.932 mA | +0.08 and -0.01 mV | -1.01 and +0.00 mV | -0.02 and -0.00 mV | -2.20 and +0.00 mV |
| -18.0 dBm | 21.727 dB | 21.803 dB | 6.181 and 6.237 mA | +0.12 and -0.02 mV | -1.51 and +0.00 mV | -0.03 and -0.01 mV | -3.30 and +0.01 mV |
| -16.0 dBm | 20.544 dB | 20.623 dB | 6.598 and 6.680 mA | +0.17 and -0.05 mV | -2.21 and +0.01 mV | -0.05 and -0.02 mV | -4.81 and +0.02 mV |
| -14.0 dBm | 18.978 dB | 19.066 dB | 7.181 and 7.300 mA | +0.23 and -0.10 mV | -3.16 and +0.04 mV | -0.09 and -0.04 mV | -6.90 and +0.10 mV |
| -12.0 dBm | 17.222 dB | 17.336 dB | 7.978 and 8.146 mA | +0.30 and -0.20 mV | -4.61 and +0.13 mV | -0.13 and -0.07 mV | -10.06 and +0.29 mV |
| -10.0 dBm | 15.347 dB | 15.505 dB | 9.043 and 9.273 mA | +0.36 and -0.39 mV | -6.94 and +0.30 mV | -0.21 and -0.12 mV | -15.16 and +0.67 mV |
<!-- end p1db_long -->
