# Crossings of the ranges

The short benches were run once, outside CI, with `make crossings` at corners that cross the
ranges of process, supply, temperature and passives. The runs are on the schematic netlists
with wire and bottom-plate estimates. The corners are defined in `crossings/pelvane.toml`.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_n40C_1v71_rclow | ss | 1.71 V | -40 C | low, low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | -40 C | high, high |
| ss_085C_1v71_rclow | ss | 1.71 V | 85 C | low, low |
| ff_085C_1v71_rchigh | ff | 1.71 V | 85 C | high, high |

Slow and cold at the low supply is the locked corner ss_n40C_1v71, and fast and hot at the low
supply is ff_085C_1v71, which is now a corner of `signoff/pelvane.toml` and so runs in CI.

## Results

Worst of the four crossing corners, from the run above.

| row | limit | worst | corner |
|---|---|---|---|
| gain | at least 16 dB | 22.62 dB | ss_n40C_1v71_rclow |
| noise figure | at most 4.5 dB | 3.53 dB | ss_085C_1v71_rclow |
| S11 | at most -7 dB | -10.03 dB | ff_085C_1v71_rchigh |
| S12 | at most -30 dB | -80.32 dB | ss_085C_1v71_rclow |
| S12, 20 mismatch samples each | at most -25 dB | -79.77 dB | ss_085C_1v71_rclow |
| K, differential | above 1 | 756 | ss_085C_1v71_rclow |
| abs(delta), differential | below 1 | 0.449 | ff_085C_1v71_rchigh |
| K, common mode | above 1 | 100 | ss_085C_1v71_rclow |
| abs(delta), common mode | below 1 | 0.447 | ff_085C_1v71_rchigh |
| input P1dB | at least -22 dBm | -21.89 dBm | ff_n40C_1v89_rchigh |
| gain of a -40 dBm tone | at least 16 dB | 22.72 dB | ss_n40C_1v71_rclow |
| start-up current | at least 1 mA | 5.79 mA | ff_n40C_1v89_rchigh |
| supply current with PD high | at most 1 uA | 0.25 uA | ff_085C_1v71_rchigh |

The P1dB row binds at the typical and slow corners only. Its figure of -21.89 dBm at
ff_n40C_1v89_rchigh is printed here because it lies within 0.11 dB of the limit: fast devices
with high-value resistors give the most gain (26.4 dB) and so the earliest compression. The
power row binds at typical only, and the crossings (12.4 to 16.2 mW) are not held to it.

The bias block on its own gave 36 to 73 uA per output, gm times Rbm of 0.80 to 0.91 and at
most 0.023 uA with PD high at these corners.

## Fixed at the crossings

At ff, 85 C and 1.71 V the supply current with PD high was 2.1 uA, through the follower supply
switch. The switch is now a high-Vt pfet (see Design failures), and the corner was added to
the sign-off configuration.
