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
