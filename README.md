# Pelvane

Pelvane is a 2.4 GHz differential low-noise amplifier for the BLE receiver of a wireless
microcontroller, in SKY130. Both of its differential pairs are capacitively neutralized: each
pair has cross-coupled MIM capacitors Cn sized by the Y-matrix unilateralization criterion, so
that Y12 of the pair and its network goes to zero. The input pair is inductively degenerated
and matched through a series gate coil, the second pair has an LC load spoiled by poly
resistors, and source followers drive the mixer input (100 fF in parallel with 2 kohm per
side). A beta-multiplier bias with start-up and power-down feeds the whole amplifier.

```
           off-core coils                     pelvane_core                        pelvane_buffer
 RFINP --[Lg]--+--[Cb]--[Rg]-- GP   D1P                  D2P --[Ld || Rq]-- VDD
               Cpad             M1a ==Cn1 x== M1b   M2a ==Cn2 x== M2b     M3a/b followers --> OUTP/OUTN
 RFINN --[Lg]--+--[Cb]--[Rg]-- GN    |R1 loads|     Rdeg, split tails    M4a/b sinks, PD switch
         pelvane_match          [Ls] to VSS          degenerated            mixer model 2k || 100f
 PD --> pelvane_bias: beta multiplier, start-up, PD --> IB1 IB2 IB3 (PMOS current outputs)
```

## Results

Every figure below comes from `signoff run signoff/pelvane.toml` on the schematic netlists of
`cells/`, with junction areas, wire-capacitance estimates and the MIM bottom-plate estimates. The
core is not drawn yet, so no figure is from an extracted layout. Worst means worst over the five
corners of the run (the four locked corners and ff_085C_1v71).

| row | limit | worst | corner | netlist |
|---|---|---|---|---|
| gain, 2.400 to 2.4835 GHz | at least 16 dB | 22.77 dB | ff_085C_1v71 | schematic |
| noise figure, 2.44 GHz | at most 4.5 dB | 4.00 dB | ss_085C_1v71 | schematic |
| noise figure at typical (stretch) | at most 3.5 dB | 2.90 dB | tt_027C_1v80 | schematic |
| S11 in the band | at most -7 dB | -8.37 dB | ss_085C_1v71 | schematic |
| S12 in the band | at most -30 dB | -75.97 dB | ff_085C_1v71 | schematic |
| S12, 20 mismatch samples | at most -25 dB | -84.93 dB | tt_027C_1v80 | schematic |
| Rollett K, differential, 0.1 to 10 GHz | above 1 | 371 | ff_n40C_1v89 | schematic |
| abs(delta), differential | below 1 | 0.477 | ss_085C_1v71 | schematic |
| Rollett K, common mode | above 1 | 108 | ss_085C_1v71 | schematic |
| abs(delta), common mode | below 1 | 0.470 | ss_085C_1v71 | schematic |
| input P1dB, 2.44 GHz | at least -22 dBm | -19.78 dBm | ss_n40C_1v71 | schematic |
| supply power | at most 14 mW | 13.70 mW | tt_027C_1v80 | schematic |
| gain of a -40 dBm tone in transient | at least 16 dB | 22.87 dB | ff_085C_1v71 | schematic |
| start-up current from the zero state | at least 1 mA | 4.85 mA | ss_n40C_1v71 | schematic |
| supply current with PD high | at most 1 uA | 0.21 uA | ff_085C_1v71 | schematic |
| IIP3 (stretch) | at least -12 dBm | not measured | | |
| Verilog-A model against the transistors | within 1 dB | not built | | |

The neutralization capacitors were set with the Cn tool from the pair benches at typical (see
[Neutralization](#neutralization)). Cn1 is 0.78 and Cn2 0.87 of the cancelling value there.

## Getting started

You need the `signoff` command of this machine, ngspice 45 and the SKY130 PDK under
`$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every
open item is done, the run ends with SIGNOFF OPEN, and the open items are listed in
`signoff/pending`.

The two commands below install the Python packages that the project imports (numpy, scipy,
scikit-rf, matplotlib, pytest) and do the rest.

| command | what it does |
|---|---|
| `make` | runs the ac, noise, sp and tran benches on the whole amplifier at tt_027C_1v80 and prints gain, NF, S11, S12, K and power |
| `make test` | runs the pytest tests, then `signoff run` on every configuration in `signoff/` |

Further targets:

| target | what it does |
|---|---|
| `make cn` | simulates both pairs at every corner, runs the Cn tool and rewrites `docs/cn_stage1.png` and `docs/cn_stage2.png` |
| `make crossings` | runs the short benches at the crossings of the ranges (results in `docs/crossings.md`) |
| `make CORNER=ss_085C_1v71` | the main job at another corner |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Blocks

| cell | ports | contents |
|---|---|---|
| pelvane_coils | RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS | Lg 10 nH (Q 20), Ls 1.5 nH and Ld 20 nH (Q 12), each with its series loss |
| pelvane_match | PADP PADN GP GN VSS | pad estimate, 5 pF DC block, gate-resistance estimate |
| pelvane_core | GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS | both pairs, Cn1 and Cn2, loads, gate bias, tails, Q spoiling |
| pelvane_buffer | D2P D2N OUTP OUTN IB3 PD VDD VSS | source followers, sinks and their supply switch |
| pelvane_bias | PD IB1 IB2 IB3 VDD VSS | beta multiplier, start-up, PD inverter and output mirrors |
| pelvane | RFINP RFINN OUTP OUTN PD VDD VSS | wiring of the five cells |

The buffer has a PD port of its own, because the followers conduct through Ld whether or not
the bias runs. A high-Vt PMOS switch in their drain supply turns them off under PD.

## Benches

The benches in `benches/` are plain ngspice decks. Each keeps the mixer model in place and feeds
the amplifier from a 100-ohm differential source. The post-processing is `pelvane/post.py`.

| bench | analysis | figures |
|---|---|---|
| ac | AC, 2.30 to 2.60 GHz | gain_min_db, gain_db, stage gains, gm and current of M1 and M2 |
| noise | .noise at 2.44 GHz | nf_db, and F - 1 of each group of devices |
| sp | .sp with four 50-ohm ports through bias tees | s11_max_db, s12_max_db, k_min_dm, delta_max_dm, k_min_cm, delta_max_cm |
| tran | -40 dBm tone, 18 ns | gain_db, pdc_mw |
| p1db | tone stepped from -40 to -8 dBm | ip1db_dbm |
| startup | VDD ramp from 0 V in 10 us from all-zero nodes | idd_ma |
| pd | PD raised on a running amplifier | idd_pd_ua |
| pair1, pair2 | 4-port S-parameters of one pair without Cn | Cgd, cancelling Cn, Cn/Cgd |
| bias | the bias block alone on diode loads | output currents, gm times Rbm, PD current |

The noise bench keeps the source resistors noiseless and the post adds their noise at 290 K,
because ngspice gave a resistor with an instance temperature of 16.85 C the noise of 317 K.
The mixer model's resistors are noiseless too, since their noise belongs to the mixer.

The start-up figure idd_ma is the supply current less the current of the mixer model. The
followers carry that current from Ld even when the bias loop is dead, so the total would
pass 1 mA with the loop in its zero state.

## Neutralization

The Cn tool reads a pair's 4-port Touchstone file (ports gate P, gate N, drain P, drain N,
without Cn), forms the differential two-port and returns the Cn that brings Im(Y12) to zero
at 2.44 GHz. The bottom plate of each MIM is a shunt on the drain side and drops out of Y12.

```
python3 -m pelvane.neutralize tt=pair_tt.s4p ss=pair_ss.s4p --cn 34.4f --cap-factor ss=1.167 --plot cn.png
```

`make cn` runs it on both pairs over the corners. The plots show K and Gmax against Cn, with
the design value marked (run `make cn`, schematic pairs).

| pair | corner | Cgd | Cn | Cn/Cgd |
|---|---|---|---|---|
| stage 1 | tt_027C_1v80 | 44.0 fF | 34.4 fF | 0.78 |
| stage 1 | ss_085C_1v71 | 42.0 fF | 40.2 fF | 0.96 |
| stage 1 | ff_n40C_1v89 | 46.4 fF | 29.3 fF | 0.63 |
| stage 2 | tt_027C_1v80 | 42.2 fF | 36.5 fF | 0.87 |
| stage 2 | ss_085C_1v71 | 40.0 fF | 42.6 fF | 1.06 |
| stage 2 | ff_n40C_1v89 | 44.0 fF | 31.1 fF | 0.71 |

The slow corners are the over-neutralized ones, as the MIM plates spread up while Cgd falls.

![Cn of stage 1](docs/cn_stage1.png)

## Tests

`make unit` runs the pytest tests in `tests/`: the Cn tool on an analytic FET pair, the
worst-case picker in both orders, broken and missing input files, known answers for every
measurement, and a check that the pair benches hold the core's own device lines. One case is a
listed miss (an expected failure that does not fail CI): `test_bottom_plate_changes_k`
expected an ideal bottom plate to move K, which a lossless shunt capacitor cannot do.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | findings of the design review and the run that covers each |
| `docs/failures.md` | design failures met on the way, with cause and fix |
| `docs/crossings.md` | the short benches at the crossings of the ranges |
| `signoff/pending` | every open item with its reason |
