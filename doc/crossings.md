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

Worst of the four crossing corners, from the run above.

| row | limit | worst | corner |
|---|---|---|---|
| gain | at least 16 dB | 22.42 dB | ss_n40C_1v71_rclow |
| noise figure | at most 4.5 dB | 3.54 dB | ss_085C_1v71_rclow |
| S11 | at most -7 dB | -9.06 dB | ff_085C_1v71_rchigh |
| S12 | at most -30 dB | -80.87 dB | ss_085C_1v71_rclow |
| S12, 20 mismatch samples each | at most -25 dB | -80.70 dB | ss_085C_1v71_rclow |
| K, differential | above 1 | 900 | ss_085C_1v71_rclow |
| abs(delta), differential | below 1 | 0.439 | ff_085C_1v71_rchigh |
| K, common mode | above 1 | 87 | ss_085C_1v71_rclow |
| abs(delta), common mode | below 1 | 0.444 | ff_085C_1v71_rchigh |
| input P1dB | at least -22 dBm | -21.20 dBm | ff_n40C_1v89_rchigh |
| gain of a -40 dBm tone | at least 16 dB | 22.57 dB | ss_n40C_1v71_rclow |
| start-up current | at least 1 mA | 5.04 mA | ff_n40C_1v89_rchigh |
| supply current with PD high | at most 1 uA | 0.51 uA | ff_085C_1v71_rchigh |

The P1dB row binds at the typical and slow corners only. Its figure at ff_n40C_1v89_rchigh is
printed because it is the closest to the limit: fast devices with high-value resistors give the
most gain (25.4 dB) and the least stage-2 tail current, since the loop's current falls as
1/(mu R^2). It was -21.89 dBm on the first circuit and is -21.20 dBm now. The power row binds at
typical only, and the crossings (11.5 to 14.9 mW) are not held to it. The make target ends
with an error because `signoff sim` holds every row at every corner it is given, so the
typical-only power row and the stretch NF row show as missed here.

The bias block on its own gave 38 to 71 uA per output, gm times Rbm of 0.88 to 0.92, a loop on
within 6.7 to 7.9 us of the start of the ramp, and at most 0.023 uA with PD high at these
corners.

## The model at the crossings

The model bench was run once at the four crossings with `signoff sim crossings/pelvane.toml
model --corner ss_n40C_1v71_rclow,ff_n40C_1v89_rchigh,ss_085C_1v71_rclow,ff_085C_1v71_rchigh`,
the model fitted at each crossing against the transistors with the extracted core.

| corner | gain error | NF, model | NF, transistors | input P1dB, model | input P1dB, transistors |
|---|---|---|---|---|---|
| ss_n40C_1v71_rclow | 0.37 dB | 2.40 dB | 2.48 dB | -17.7 dBm | -18.0 dBm |
| ff_n40C_1v89_rchigh | 0.11 dB | 1.97 dB | 1.98 dB | -20.7 dBm | -21.2 dBm |
| ss_085C_1v71_rclow | 0.05 dB | 3.49 dB | 3.54 dB | -15.6 dBm | -17.2 dBm |
| ff_085C_1v71_rchigh | 0.19 dB | 3.42 dB | 3.42 dB | -17.6 dBm | -18.1 dBm |

The row model_gain holds at every crossing, the worst being 0.37 dB at ss_n40C_1v71_rclow.

## Fixed at the crossings

At ff, 85 C and 1.71 V the supply current with PD high was 2.1 uA in the first circuit, through
the follower supply switch. The switch is now a high-Vt pfet (see Design failures), and the
corner was added to the sign-off configuration.
