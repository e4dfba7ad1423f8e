# Crossings of the ranges

The short benches were run once, outside CI, with `make crossings` at corners that cross the
ranges of process, supply, temperature and passives. The core is drawn and extracted in these
runs, and the other blocks are schematics with wire estimates. The corners are defined in
`crossings/pelvane.toml`.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_n40C_1v71_rclow | ss | 1.71 V | -40 C | low, low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | -40 C | high, high |
| ss_085C_1v71_rclow | ss | 1.71 V | 85 C | low, low |
| ff_085C_1v71_rchigh | ff | 1.71 V | 85 C | high, high |

Slow and cold at the low supply is the locked corner ss_n40C_1v71, and fast and hot at the low
supply is ff_085C_1v71, which is a corner of `signoff/pelvane.toml` and so runs in CI.

## Results

Worst of the four crossing corners, from `make crossings` at commit 413de76, with the amplifier
in its package, the ESD diodes and gate clamps in place and the core extracted.

| row | limit | worst | corner |
|---|---|---|---|
| gain | at least 16 dB | 18.32 dB | ss_085C_1v71_rclow |
| noise figure | at most 4.5 dB | 4.03 dB | ss_085C_1v71_rclow |
| S11 | at most -7 dB | -12.17 dB | ff_085C_1v71_rchigh |
| S12 | at most -30 dB | -79.98 dB | ss_085C_1v71_rclow |
| S12, 20 mismatch samples each | at most -25 dB | -79.66 dB | ss_085C_1v71_rclow |
| K, differential | above 1 | 1065 | ss_n40C_1v71_rclow |
| abs(delta), differential | below 1 | 0.336 | ff_085C_1v71_rchigh |
| K, common mode | above 1 | 2.00 | ss_085C_1v71_rclow |
| abs(delta), common mode | below 1 | 0.181 | ff_085C_1v71_rchigh |
| K and abs(delta), both modes, to 20 GHz, wires at 2 nH | above 1, below 1 | K_cm 1.015, abs(delta) 0.879 | ss_085C_1v71_rclow |
| input P1dB | at least -22 dBm | -20.43 dBm | ff_n40C_1v89_rchigh |
| gain of a -40 dBm tone | at least 16 dB | 18.36 dB | ss_085C_1v71_rclow |
| start-up current | at least 1 mA | 5.28 mA | ff_n40C_1v89_rchigh |
| supply current with PD high, and 100 us after PD | at most 1 uA | 0.064 uA | ff_085C_1v71_rchigh |
| stage-2 tails' Vds - Vdsat at -22 dBm | at least 100 mV | 136 mV | ss_085C_1v71_rclow |
| sinks over the load's peak current at -22 dBm | at least 1.3 | 1.26 | ff_n40C_1v89_rchigh |
| IB1 mirror's Vsd - Vdsat | at least 150 mV | 117 mV | ss_n40C_1v71_rclow |
| beta multiplier's least Vds - Vdsat | at least 100 mV | 145 mV | ff_n40C_1v89_rchigh |
| RF pad capacitance, both plates | at most 150 fF | 137.0 fF | ss_085C_1v71_rclow |
| M1's gate under 1 kV HBM, 12 cases | at most 3.6 V | 3.47 V | ff_n40C_1v89_rchigh, +1 kV into RFINP, 2 nH |

Three figures miss at the crossings, and each is listed here rather than mended:

- The sink ratio at ff_n40C_1v89_rchigh is 1.26. Fast devices with high-value resistors give
  the most gain, so the output swings most against sinks set by the bias current. The ratio is
  1.46 at ss_n40C_1v71, where the plan asks 1.3.
- The IB1 mirror keeps 117 mV of Vsd - Vdsat at ss_n40C_1v71_rclow, where low resistors raise the
  bias current and with it the mirror's Vdsat. It is 158 mV at ss_n40C_1v71.
- Supply power is 15.99 mW at ss_085C_1v71_rclow. The power row binds at typical only.

None of these figures holds the series resistance of the drawn core's wiring (layout notes).

The make target ends with an error because `signoff sim` holds every row at every corner it is
given, so these and the typical-only stretch NF row show as missed here.

The bias block on its own gave IB1 of 39 to 70 uA, IB2 of 31 to 57 uA and IB3 of 71 to 131 uA,
gm times Rbm of 0.93 to 0.97, and at most 0.023 uA with PD high at these corners.

## The model at the crossings

The model bench was run once at the four crossings, at commit 413de76, with `signoff sim
crossings/pelvane.toml model --corner
ss_n40C_1v71_rclow,ff_n40C_1v89_rchigh,ss_085C_1v71_rclow,ff_085C_1v71_rchigh`, the model
fitted at each crossing against the transistors with the extracted core.

| corner | gain error | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors |
|---|---|---|---|---|---|
| ss_n40C_1v71_rclow | 0.14 dB | 2.75 dB | 2.80 dB | -17.5 dBm | -17.7 dBm |
| ff_n40C_1v89_rchigh | 0.09 dB | 2.25 dB | 2.28 dB | -19.9 dBm | -20.4 dBm |
| ss_085C_1v71_rclow | 0.10 dB | 4.02 dB | 4.03 dB | -14.9 dBm | -15.3 dBm |
| ff_085C_1v71_rchigh | 0.11 dB | 3.77 dB | 3.80 dB | -16.5 dBm | -17.1 dBm |

The row model_gain holds at every crossing, the worst being 0.14 dB at ss_n40C_1v71_rclow.

## Fixed at the crossings

At ff, 85 C and 1.71 V the supply current with PD high was 2.1 uA in the first circuit, through
the follower supply switch. The switch is now a high-Vt pfet (see Design failures), and the
corner was added to the sign-off configuration.
