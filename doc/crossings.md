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

Worst of the four crossing corners, from `make crossings` at commit 18c4297, with the amplifier
in its package, the ESD diodes in place and the core extracted.

| row | limit | worst | corner |
|---|---|---|---|
| gain | at least 16 dB | 19.68 dB | ss_085C_1v71_rclow |
| noise figure | at most 4.5 dB | 3.60 dB | ss_085C_1v71_rclow |
| S11 | at most -7 dB | -10.89 dB | ff_085C_1v71_rchigh |
| S12 | at most -30 dB | -84.77 dB | ss_085C_1v71_rclow |
| S12, 20 mismatch samples each | at most -25 dB | -84.33 dB | ss_085C_1v71_rclow |
| K, differential | above 1 | 1518 | ss_n40C_1v71_rclow |
| abs(delta), differential | below 1 | 0.329 | ff_085C_1v71_rchigh |
| K, common mode | above 1 | 2.11 | ss_n40C_1v71_rclow |
| abs(delta), common mode | below 1 | 0.182 | ff_085C_1v71_rchigh |
| input P1dB | at least -22 dBm | -22.26 dBm | ff_n40C_1v89_rchigh |
| gain of a -40 dBm tone | at least 16 dB | 19.71 dB | ss_085C_1v71_rclow |
| start-up current | at least 1 mA | 5.26 mA | ff_n40C_1v89_rchigh |
| supply current with PD high | at most 1 uA | 0.51 uA | ff_085C_1v71_rchigh |
| stage-2 tails' Vds - Vdsat at -22 dBm | at least 100 mV | 170 mV | ss_085C_1v71_rclow |
| sinks over the load's peak current at -22 dBm | at least 1.3 | 1.17 | ff_n40C_1v89_rchigh |
| IB1 mirror's Vsd - Vdsat | at least 150 mV | 115 mV | ss_n40C_1v71_rclow |
| RF pad capacitance | at most 150 fF | 141.1 fF | ss_085C_1v71_rclow |
| M1's gate under 1 kV HBM | at most 3.6 V | 3.51 V | ss_n40C_1v71_rclow |

Four figures miss at the crossings, and each is listed here rather than mended:

- Input P1dB at ff_n40C_1v89_rchigh is -22.26 dBm. The row binds at the typical and slow
  corners only. Fast devices with high-value resistors give the most gain (22.5 dB), so the
  amplifier compresses at the lowest input. It was -21.20 dBm before the package.
- The sink ratio at ff_n40C_1v89_rchigh is 1.17, for the same reason: the most gain gives the
  largest output swing against sinks set by the bias current. The ratio is 1.35 at
  ss_n40C_1v71, where the plan asks 1.3, and at least 1.79 at the other locked corners.
- The IB1 mirror keeps 115 mV of Vsd - Vdsat at ss_n40C_1v71_rclow, where low resistors raise the
  bias current and with it the mirror's Vdsat. It is 156 mV at ss_n40C_1v71.
- Supply power is 15.92 mW at ss_085C_1v71_rclow. The power row binds at typical only.

The make target ends with an error because `signoff sim` holds every row at every corner it is
given, so these and the typical-only stretch NF row show as missed here.

The bias block on its own gave IB1 of 39 to 70 uA, IB2 of 29 to 52 uA and IB3 of 78 to 142 uA,
gm times Rbm of 0.89 to 0.93, and at most 0.024 uA with PD high at these corners.

## The model at the crossings

The model bench was run once at the four crossings, at commit 01d9ae1 (the circuit of
fed10a0), with `signoff sim crossings/pelvane.toml model --corner
ss_n40C_1v71_rclow,ff_n40C_1v89_rchigh,ss_085C_1v71_rclow,ff_085C_1v71_rchigh`, the model
fitted at each crossing against the transistors with the extracted core.

| corner | gain error | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors |
|---|---|---|---|---|---|
| ss_n40C_1v71_rclow | 0.12 dB | 2.41 dB | 2.44 dB | -19.3 dBm | -19.6 dBm |
| ff_n40C_1v89_rchigh | 0.08 dB | 2.00 dB | 2.02 dB | -21.7 dBm | -22.3 dBm |
| ss_085C_1v71_rclow | 0.15 dB | 3.62 dB | 3.60 dB | -16.8 dBm | -17.2 dBm |
| ff_085C_1v71_rchigh | 0.17 dB | 3.45 dB | 3.45 dB | -18.2 dBm | -18.9 dBm |

The row model_gain holds at every crossing, the worst being 0.17 dB at ff_085C_1v71_rchigh.
The model's P1dB lies 0.3 to 0.7 dB above the transistors', as at the locked corners.

## Fixed at the crossings

At ff, 85 C and 1.71 V the supply current with PD high was 2.1 uA in the first circuit, through
the follower supply switch. The switch is now a high-Vt pfet (see Design failures), and the
corner was added to the sign-off configuration.
