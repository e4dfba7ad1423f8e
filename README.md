# Pelvane

Pelvane is a 2.4 GHz differential low-noise amplifier for the BLE receiver of a wireless
microcontroller, in SKY130. Both of its differential pairs are capacitively neutralized: each
pair has cross-coupled MIM capacitors Cn sized by the Y-matrix unilateralization criterion, so
that Y12 of the pair and its network goes to zero. The input pair is inductively degenerated
and matched through a series gate coil, the second pair has an LC load spoiled by poly
resistors, and source followers drive the mixer input (100 fF in parallel with 2 kohm per
side). A beta-multiplier bias with start-up and power-down feeds the whole amplifier.

The core, which holds both pairs, their Cn, the loads, the tails and the stage-1 bias mirror,
is drawn in Magic and simulated as extracted. The coils are lumped and lie outside it, and the
match, buffer and bias blocks stay schematics with wire estimates.

```
 board          pelvane_package (bond wires, 1 nH and 0.1 ohm each): VDDB -> VDD, 0 -> VSS, 0 -> VSS1

           off-core coils              pelvane_core (drawn, extracted)              pelvane_buffer
 RFINP --[Lg]--+--[Cb]--[Rg]-- GP   D1P                  D2P --[Ld || Rq]-- VDD
            pad, ESD            M1a ==Cn1 x== M1b   M2a ==Cn2 x== M2b     M3a/b followers --> OUTP/OUTN
 RFINN --[Lg]--+--[Cb]--[Rg]-- GN    |R1 loads|     Rdeg, split tails    M4a/b sinks, PD switch
         pelvane_match          [Ls] to VSS1         degenerated          mixer model 2k || 100f on VSS
         (VSS1 to VSS: 2 pF and anti-parallel diodes; gate clamps to VSS1)
 PD --> pelvane_bias: beta multiplier, start-up, PD --> IB1 IB2 IB3 (PMOS current outputs)
```

![Layout of pelvane_core](doc/layout.png)

## Results

Every figure below comes from `signoff run` at commit 413de76, with the amplifier in its package
(1 nH and 0.1 ohm in each of the VDD, VSS and VSS1 bond wires). In `signoff/pelvane.toml`
pelvane_core is drawn and extracted (capacitance only), and the other four blocks are
schematics with junction areas and wire estimates. `signoff/pelvane_schematic.toml` simulates
the core's committed schematic instead, for input P1dB where the specification puts it. Worst
means worst over the corners of the run (the four locked corners and ff_085C_1v71, or the
typical and slow corners of the schematic configuration). The sign-off command labels these
rows "met on the schematic", since four of the five blocks are not drawn.

| row | limit | worst | corner | core |
|---|---|---|---|---|
| gain, 2.400 to 2.4835 GHz | at least 16 dB | 18.79 dB | ff_085C_1v71 | extracted |
| noise figure, 2.44 GHz | at most 4.5 dB | 4.46 dB | ss_085C_1v71 | extracted |
| noise figure at typical (stretch) | at most 3.5 dB | 3.29 dB | tt_027C_1v80 | extracted |
| S11 in the band | at most -7 dB | -10.44 dB | ss_085C_1v71 | extracted |
| S12 in the band | at most -30 dB | -77.4 dB | ff_085C_1v71 | extracted |
| S12, 20 mismatch samples | at most -25 dB | -83.6 dB | tt_027C_1v80, sample 7 | extracted |
| Rollett K, differential, 0.1 to 10 GHz | above 1 | 646 | ff_n40C_1v89 | extracted |
| abs(delta), differential | below 1 | 0.370 | ss_085C_1v71 | extracted |
| Rollett K, common mode | above 1 | 2.08 | ff_n40C_1v89 | extracted |
| abs(delta), common mode | below 1 | 0.191 | ff_n40C_1v89 | extracted |
| K and abs(delta), both modes, 0.1 to 20 GHz, all three wires at 2 nH | above 1, below 1 | K_cm 1.014, abs(delta) 0.883 | ss_085C_1v71 | extracted |
| input P1dB, 2.44 GHz | at least -22 dBm | -21.64 dBm | ss_n40C_1v71 | schematic |
| input P1dB, 2.44 GHz | at least -22 dBm | -18.95 dBm | ss_n40C_1v71 | extracted |
| supply power | at most 14 mW | 13.77 mW | tt_027C_1v80 | extracted |
| gain of a -40 dBm tone in transient | at least 16 dB | 18.81 dB | ff_085C_1v71 | extracted |
| start-up current from the zero state, less the mixer model's current | at least 1 mA | 4.71 mA | ss_n40C_1v71 | extracted |
| supply current with PD high, last 50 us of 1 ms | at most 1 uA | 0.064 uA | ff_085C_1v71 | extracted |
| supply current 100 us after PD rises | at most 1 uA | 0.064 uA | ff_085C_1v71 | extracted |
| largest terminal voltage, -10 dBm tone | at most 1.95 V | 1.914 V | ff_n40C_1v89 | extracted |
| stage-2 tails' Vds - Vdsat at -22 dBm | at least 100 mV | 189 mV | ss_085C_1v71 | extracted |
| sinks over the load's peak current at -22 dBm | at least 1.3 | 1.46 | ss_n40C_1v71 | extracted |
| IB1 mirror's Vsd - Vdsat | at least 150 mV | 158 mV | ss_n40C_1v71 | schematic (bias block) |
| beta multiplier's least Vds - Vdsat | at least 100 mV | 144 mV | ff_085C_1v71 | schematic (bias block) |
| RF pad capacitance, both plates of the DC block | at most 150 fF | 137.0 fF | ss_085C_1v71 | schematic (match) |
| M1's gate under 1 kV HBM, 12 cases | at most 3.6 V | 3.48 V | ss_n40C_1v71, +1 kV into RFINP, 1 nH | extracted |
| bench rail clamp alone under 1 kV HBM | 1.9 to 2.0 V | 1.995 V | every corner | - |
| stage 1's Cn over Cgd (pelvane_core.toml) | 0.5 to 1.2 | 0.62 to 0.93 | ff_n40C_1v89, ss_085C_1v71 | extracted |
| stage 2's Cn over Cgd (pelvane_core.toml) | 0.5 to 1.2 | 0.66 to 0.97 | ff_n40C_1v89, ss_085C_1v71 | extracted |
| IIP3 (stretch) | at least -12 dBm | -7.10 dBm | tt_027C_1v80 | extracted |
| Verilog-A model against the transistors | within 1 dB | 0.14 dB | ss_n40C_1v71 | extracted, against the model |

With the core's schematic in place of the extracted core (`signoff sim ... iip3 --schematic` at
commit 413de76), the IIP3 bench gives -9.38 dBm at tt_027C_1v80. The results by corner, the
model's agreement and the coil conditions are in the [datasheet](doc/datasheet.md).

Against the core's own schematic at ss_085C_1v71, the extraction costs 0.89 dB of NF (3.57 to
4.46 dB) and 2.15 dB of the least in-band gain (21.03 to 18.88 dB), and moves S11 from -7.27 to
-10.44 dB. Lg and Ls are tuned to the extracted gate capacitance, so the bare schematic sits
near the S11 limit there. These figures are from `signoff sim ... --schematic` at commit
413de76 and the run above. Neither figure holds the series resistance of the drawn wiring
(Layout of the core).

## Getting started

You need the `signoff` command of this machine, ngspice 45, OpenVAF for the Verilog-A model,
Magic with the SKY130 PDK under `$PDK_ROOT`, and KLayout for the layout picture. Only the last
line of `signoff run`, SIGNOFF PASS, is a sign-off. Items not yet done are listed in
`signoff/pending`, which CI prints.

The two commands below install the Python packages that the project imports (numpy, scipy,
scikit-rf, matplotlib, pytest), draw the core and do the rest.

| command | what it does |
|---|---|
| `make` | draws the core, then runs the ac, noise, sp and tran benches on the whole amplifier at tt_027C_1v80 and prints gain, NF, S11, S12, K and power, each with the netlist that its run simulated (core extracted, or schematic), read from the run folder's cells |
| `make test` | draws the core, runs the pytest tests, then `signoff run` on every configuration in `signoff/` |

Further targets:

| target | what it does |
|---|---|
| `make layout` | draws pelvane_core from `layout/pelvane_core.tcl` into `build/layout/` (.mag and GDS) |
| `make cn` | runs the Cn bench on the extracted core at every corner and rewrites `doc/cn_stage1.png` and `doc/cn_stage2.png` |
| `make picture` | rewrites `doc/layout.png` from the GDS |
| `make resistance` | runs Magic's resistance extraction of the drawn core and the sign-off's extraction, and rewrites the series-resistance and twin-capacitance tables of the [layout notes](doc/layout.md) |
| `make crossings` | runs the short benches at the crossings of the ranges (results in `doc/crossings.md`) |
| `make sweep-frequency` | gain, NF, S11, S12 and K from 1 to 4 GHz at every corner, with the plots `doc/gain_nf.png`, `doc/s11.png` and `doc/k.png` |
| `make sweep-mismatch` | gain, NF and S11 of 20 mismatch samples at tt_027C_1v80, with mean, sigma and worst |
| `make sweep-coils` | gain and NF with the Q of the coils 30% low and high and 0 to 120 fF across each Ld, at tt_027C_1v80 and ss_085C_1v71 |
| `make sweep-neutralization` | gain, S12, K and NF with the Cn MIMs taken out of the extracted core, against Cn in place, at tt_027C_1v80 and both slow corners |
| `make sweep-package` | K and abs(delta) in both modes from 0.1 to 20 GHz, S11, gain and NF with each bond wire of VDD, VSS and VSS1 at 0 to 2 nH and the other two at 1 nH, at tt_027C_1v80 and ff_n40C_1v89, misses of the rows marked (section package) |
| `make sweep-linearity` | input P1dB and IIP3 on the transistors at tt_027C_1v80, with the compression curve in `doc/p1db_transistors.csv` and `doc/p1db.png` (section linearity_transistors of `doc/sweeps.md`) |
| `make sweep-p1db-long` | P1dB with each of six powers (-40, -24, -22, -20, -18 and -10 dBm) held for 600 ns at tt_027C_1v80 and ss_n40C_1v71, with the gain and supply current of the last cycles against the first and the bias nets against rest (section p1db_long) |
| `make sweep-overload` | a tone of -10 dBm and one of 0 dBm held for 1 us at tt_027C_1v80 and ff_n40C_1v89, then the time that the supply current and the bias nets take to come back to rest (section overload_recovery) |
| `make sweep-model` | the model bench at every corner with the model's IIP3, the model with Cn1, Cn2 or the extracted wiring left out, and the model bench under the fault ib1_mirror_width_slip on a temporary copy of the tree (sections model_terms, linearity_model and model_fault) |
| `make model` | compiles `model/pelvane.va` with OpenVAF into `build/model/pelvane.osdi` |
| `make datasheet` | rewrites the results table of `doc/datasheet.md` from the last `signoff run` of the three configurations |
| `make CORNER=ss_085C_1v71` | the main job at another corner |

The sweep targets run outside CI from `sweeps/pelvane.toml`, `sweeps/linearity.toml`,
`sweeps/model.toml` and `sweeps/overload.toml`, which include the sign-off configuration, and
each rewrites its own section of `doc/sweeps.md`, failures included. Most take a quarter of a
minute to a minute and a half. `make sweep-p1db-long` runs within 30 minutes, its two corners at
once with one ngspice thread each (27.4 minutes at commit 54b4b7b on a shared machine), and
`make sweep-overload` for about 17 minutes on two cores (16.7 minutes at commit 2194050).

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Blocks

| cell | ports | contents |
|---|---|---|
| pelvane_coils | RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1 | Lg 11 nH (Q 20), Ls 1.6 nH to stage 1's own ground pin and Ld 9 nH (Q 12), each with its series loss |
| pelvane_match | PADP PADN GP GN PD VDD VSS VSS1 | pad, the kit's ESD diodes to VSS and VDD, 2 pF DC block, a three-diode clamp from each gate to VSS1, the gates held at VSS under PD, gate-resistance estimate, 2 pF and anti-parallel diodes from VSS1 to VSS |
| pelvane_core | GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS | both pairs, Cn1 and Cn2, loads, gate bias, tails, Q spoiling, decoupling |
| pelvane_buffer | D2P D2N OUTP OUTN IB3 PD VDD VSS | source followers, sinks and their supply switch |
| pelvane_bias | PD IB1 IB2 IB3 VDD VSS | beta multiplier, start-up, PD inverter and output mirrors |
| pelvane | RFINP RFINN OUTP OUTN PD VDD VSS VSS1 | wiring of the five cells |
| pelvane_package | VDDB VSSB VDD VSS VSS1 | bond wires of VDD, VSS and VSS1 (l_vdd, l_vss, l_vss1, 1 nH each, and r_wire, 0.1 ohm), off-chip; every bench drives the amplifier through it |

Each RF pad carries five fingers of 0.45 by 10 um of the kit's pw2nd ESD diode to VSS and as
many of its pd2nw diode to VDD, 104.5 um of perimeter each way, at least the 102 um of the kit's
minimum-ESD analog pad. With the pad, both plates of the 2 pF DC block and the gate clamp, each
RF node carries 112 to 137 fF to AC ground, within the pad budget of 150 fF and leaving 13 fF for
a gain-step switch. The datasheet states the chip's rail clamp as a requirement: VDD - VSS at
most 2.0 V from the start of a 1 kV HBM discharge. With such a clamp, a string of three diodes
from each gate to VSS1 holds M1's gate within 3.6 V of its source under 1 kV HBM of either
polarity into either RF pin, or from one to the other, with the package's wires at 1 or 2 nH.

The buffer has a PD port of its own, because the followers conduct through Ld whether or not
the bias runs. A high-Vt PMOS switch in their drain supply turns them off under PD.

The bias loop's unit is one 4 um finger of M1 at M1's current density. The stage-1 replica M1r
is two such fingers, and an lvt source follower lifts its drain to 1.2 to 1.5 V, near M1's
drain, so that DIBL no longer sets the mirror ratio. A resistor in MN1's branch lifts the
beta multiplier's cascodes, so that each of its transistors keeps at least 100 mV over Vdsat.
Under PD the bias block holds IB1, IB2 and IB3 at VSS, and the match holds M1's gates there.

## Layout of the core

The core is drawn by `layout/pelvane_core.tcl` from the kit's device generators, with the
wires painted by the script. It is 169.2 by 143.0 um with its bias parts and decoupling. One
procedure draws a half of the core and is called twice, with x mirrored and the P and N nets
swapped, so the P half on the left and the N half on the right are mirror images. Stage 1 sits
at the bottom with GP, GN, S1P, S1N and VSS on its lower edge, the stage-1 loads and the tails
above it, and the stage-2 pair and its loads at the top with D2P, D2N and VDD on the top edge.
IB1 and IB2 enter on the left beside the bias parts, and the four damped decoupling MIMs stand
on the right.

| group | how it is drawn |
|---|---|
| M1a/M1b, M2a/M2b, tails | each a cross-coupled quad: the half's own device in the lower row and the other half's in the upper row, 22, 18 and 15 fingers a group, in a p-tap ring with dummy fingers at both ends of each row |
| gate, drain and source crossings | on metal 3, each net at its own height, gates and drains in the channel between the rows and sources over the ring, with a stub from each row's gate bar or bus; vias of several cuts |
| finger gates | poly bars over both ends of every group, so that each finger is fed from both ends |
| M1r, M2r | in a slot of the lower row of their quad on the P side, with an equal dummy in the N side's slot |
| Cn1a/Cn1b, Cn2a/Cn2b | one plate over each side's upper row, top plate in metal 4 to that row's gate, bottom plate to the side's drain column |
| R1, Rq | strips in the order P N N P, two a side, fed from a bar for each net |
| Rdeg | on the axis between the tails and stage 2 |
| M1f, M1s, Cb1, Rb, Rt, Rtr, Ct | left of the core; Rb in four series pieces beside each gate column |
| taps and fill | a tap strip across the core between the stages, and Magic's fill block over the quads and the MIMs |

Each part passes DRC (the kit's KLayout deck and Magic's rules) and LVS in
`signoff run signoff/pelvane_core.toml`, which also extracts the core and runs the Cn bench on
it. `make resistance` runs Magic's resistance extraction of the built core and writes the
series resistance of its paths and the capacitance of each P net against its N twin into the
[layout notes](doc/layout.md). That resistance is not yet carried at the core's ports, since
with it NF at ss_085C_1v71 is 5.14 dB against the row's 4.5 dB (signoff/pending,
series_resistance).

## Benches

The benches in `benches/` are plain ngspice decks. Each keeps the mixer model in place and feeds
the amplifier from a 100-ohm differential source. The post-processing is `pelvane/post.py`.

| bench | analysis | figures |
|---|---|---|
| ac | AC, 2.30 to 2.60 GHz, and steps of the operating point | gain_min_db, gain_db, stage gains, gm and current of M1 and M2, current of M3 |
| noise | .noise at 2.44 GHz | nf_db, and F - 1 of each group of devices |
| sp | .sp with four 50-ohm ports through bias tees, 0.1 to 10 GHz by decade and 10 to 20 GHz in 0.5 GHz steps; the deck parameter wire sets all three bond wires | s11_max_db, s12_max_db, and K and abs(delta) of both modes over 0.1 to 10 GHz (k_min_dm, delta_max_dm, k_min_cm, delta_max_cm) and over 0.1 to 20 GHz (the same names ending _20g), each with its frequency (_ghz) |
| tran | -40 dBm tone, 18 ns | gain_db, pdc_mw |
| p1db | tone stepped from -40 to -8 dBm | ip1db_dbm, and at -22 dBm the least Vds - Vdsat of the stage-2 tails, the least current of the followers with their values at rest, and sink_ratio, the sinks' current over the followers' dip |
| overload | a -10 dBm and a 0 dBm tone, 100 ns each | overload_v and overload_0dbm_v, the largest terminal voltage of any transistor, and the device and terminals that set it |
| iip3 | tones of equal power at 2.44 and 2.45 GHz, -40 and -34 dBm each | iip3_dbm, the slopes of the fundamental and the products, gain |
| p1db_curve | tone stepped from -40 to -6 dBm in 1 dB steps (`sweeps/linearity.toml`) | ip1db_dbm, and the curve for the sweep |
| p1db_long | tone held 600 ns at each of six powers from -40 to -10 dBm (`sweeps/linearity.toml`) | P1dB of the first and last cycles, changes of gain and supply current between them, departures of the bias nets from rest |
| overload_recovery | a -10 dBm and a 0 dBm tone, each held 1 us and followed by 1 us without it (`sweeps/overload.toml`) | time after the tone for the supply current to stay within 1% of rest and the slowest bias net within 1 mV |
| startup | VDD ramp from 0 V in 10 us from all-zero nodes | idd_ma |
| pd | PD raised on a running amplifier | idd_pd_ua over the last 50 us of a millisecond, idd_pd_100us_ua 95 to 105 us after PD rises |
| padcap | pelvane_match alone, AC at 2.44 GHz with each pad at 0 V and its gate at 0.7 V, both plates of the DC block driven alike | pad_cap, the larger side's shunt capacitance on both plates together, in fF |
| esd | HBM discharge of 1 kV with a 2 ns edge into the unpowered amplifier in its package: pin 1 RFINP and pin 2 RFINN against the ground pins, pin 3 RFINP against RFINN with the grounds open, hbm_v of either sign, wire the three bond wires; the rail clamp is ideal at the stated 2.0 V | esd_gate_v, the peak of either M1's abs(Vgs) and abs(Vgd); esd_clamp_v, the clamp alone under the discharge; the rail, pad, ground bounce and current peaks |
| bias | the bias block alone, IB1 into a copy of the core's replica and follower, IB2 and IB3 on diode loads | output currents, gm times Rbm, PD current, Vsd - Vdsat of the IB1 mirror, bias_core_margin_mv (the least Vds - Vdsat of the beta multiplier, with the device named) |
| corecn | command bench on the extracted core (`signoff/pelvane_core.toml`) | Cn, Cgd, Cn/Cgd, K and Gmax of both pairs, and Cn/Cgd with the coupling between each Cn's plate nets counted in Cn |
| model | command bench on the five cells and the package: fits the Verilog-A model at the corner, then runs it and the transistors | gain_err_db, gain, NF and input P1dB of the model and of the transistors, each device's current and the fit of its transfer |
| ac_wide, noise_wide, sp_wide | AC, .noise and .sp from 1 to 4 GHz in steps of 0.5 MHz | gain, NF and S11 at spot frequencies, the gain's peak, greatest S12, least K |
| coils, neutralization | command benches (`sweeps/pelvane.toml`) that run the benches above on variant circuits | the figures of each variant |

The coils and neutralization benches lay out each variant as the sign-off does, with the
extracted core and the cells from `cells/`, and run the ac_wide, noise and sp decks on it.
The coils bench makes variants of pelvane_coils with other q_gate and q_coil and a capacitor
across each Ld. The neutralization bench takes the four Cn MIMs out of the extracted core by
their nets, as the corecn bench does, and keeps the core's ten ports.

An extracted core renumbers its devices, lists alternate fingers with drain and source
swapped, and splits folded resistors into series pieces. The ac and noise posts therefore find
each device by its nets in the run folder's netlist. The ac bench writes its operating point
with every device current and central steps of about 1 mV at each terminal of M1 and M2, and
its post fits gm and gds of each pair to them. A figure whose device is not found fails, and
the noise post fails when devices that it cannot place hold more than 1% of the output noise.

The overload post walks the run folder's netlist from the top level and judges every
transistor of the amplifier, extracted core included, by the simulator nodes of its terminals.
The source is the lower channel terminal of an nfet and the higher of a pfet at each instant.
overload_v is the largest of |Vds|, |Vgs|, |Vgd| and the source-to-body reverse voltage over the
run, which the kit's 1.8 V models hold to 1.95 V, and the largest drain-to-body and gate-to-body
voltages are printed beside it for information. The post fails when it finds no transistor, a
transistor other than the kit's 1.8 V devices, or a terminal node that the deck did not save.

The tails' Vdsat and the followers' drain current at -22 dBm are not node voltages, and the
core's devices are renumbered. The p1db post therefore finds those devices by their nets and
simulates a copy of each alone, driven by the terminal voltages that it had in the run, with
the run's models, corner and start-up file. Their drain current and Vdsat depend only on those
voltages, so they are the run's own. At tt_027C_1v80 a tail finger's copy and the follower's
copy agreed with probes of the whole amplifier's operating point to nine digits. The start-up
file matters, since ngspice's compatibility mode changes how the kit's devices take nf.

The 100-ohm source of the noise and noise_wide benches floats, with no common-mode return:
one side is tied to ground through 1 Gohm for the operating point alone. The other benches'
100-ohm sources and the S-parameter ports are 50 ohm a side on the board's ground. The noise
bench keeps the source resistors noiseless and the post adds their noise at 290 K, because
ngspice gave a resistor with an instance temperature of 16.85 C the noise of 317 K.
The mixer model's resistors are noiseless too, since their noise belongs to the mixer.

The iip3 bench takes the tones and the third-order products at 2.43 and 2.46 GHz by
single-bin DFT over one whole 100 ns period of the 10 MHz beat, after 20 ns to settle. Its
input power is the available power of one tone from the 100-ohm source, and each product is
referred to the tone beside it. The post fails unless the fundamental rises 0.9 to 1.1 dB a dB
between the two powers and the products 2.8 to 3.2 dB a dB, and it gives the lowest of the
intercepts of the two sides at the two powers.

The model bench (`pelvane/model.py`) reads the extracted amplifier at its operating point, the
same netlist that the transistor runs simulate. It finds each device by its nets (the fingers of
M1, M2, a tail, M3, M4 and the follower supply switch M5, drain and source in either order) and
each core resistor as the series chains that end on its nets, and reads every value from the
simulator: the coils and match elements by name, the resistor pieces, MIM plates, decoupling,
and every capacitor or ESD diode from PADP, D2P and VDDF to a rail. It then runs each device's
fingers alone at their terminal voltages for its admittances, drain noise and DC transfer, and
sums each core net's capacitance from the extracted netlist by class: to AC ground, to another
net of its half, to its twin in the other half, and across the halves. An element on PADP, D2P
or VDDF that is neither read by name nor a capacitor or diode to a rail fails the bench, since
the model has no place for it. The bench compiles `model/pelvane.va` into its run folder, so
that a planted fault's copy builds its own. The model and the whole transistor amplifier then
run in the same testbench, one like the noise bench and one like the p1db bench. The datasheet
describes the model and its agreement.

The start-up figure idd_ma is the supply current less the current of the mixer model. The
followers carry that current from Ld even when the bias loop is dead, so the total would
pass 1 mA with the loop in its zero state.

## Neutralization

The corecn bench reads the extracted core, takes out the four Cn MIMs by their nets (top
plate on one gate, bottom plate on the opposite drain) while keeping their wiring, and brings
D1P and D1N out as ports. It simulates the core with its bias and coils as a 6-port (both gates,
both stage-1 drains, both stage-2 drains) and hands the Y-matrix block of each pair to the Cn
tool with the drawn plate's value at that corner as the design Cn. The extracted bottom plate
is a shunt on the drain and drops out of Y12.

Magic also extracts a capacitance between the plates of each MIM beside the kit's device (the
metal4 over the bottom plate), and merges it with any wiring between the same two nets into one
coupling capacitor. Left in the netlist, that capacitor joins a gate to the opposite drain and
lowers the pair's measured Cgd. The bench therefore states Cn/Cgd both ways. The figures
cn1_over_cgd and cn2_over_cgd, which the rows hold, leave the coupling in the wiring. The
figures cn1_with_plate_over_cgd and cn2_with_plate_over_cgd count it in Cn. For these the
bench takes the coupling between exactly the two plate nets of each Cn out of the netlist and
simulates the pairs again, which gives Cgd without it (cgd1_without_plate_ff). The mean
coupling of the two sides, which is what the differential mode sees, is added to Cn
(cn1_with_plate_ff). Each side's coupling is printed as well:

| figure | nets |
|---|---|
| cn1a_plate_ff | GN to D1P |
| cn1b_plate_ff | GP to D1N |
| cn2a_plate_ff | D1N to D2P |
| cn2b_plate_ff | D1P to D2N |

A Cn without a coupling between its plate nets fails the bench. The Cn tool can also be run on
any pair's 4-port Touchstone file (ports gate P, gate N, drain P, drain N, without Cn):

```
python3 -m pelvane.neutralize tt=pair_tt.s4p ss=pair_ss.s4p --cn 37.8f --cap-factor ss=1.167 --plot cn.png
```

The table gives the corecn bench on the extracted core in `signoff run
signoff/pelvane_core.toml` at commit 413de76. The couplings are 3.16 and 2.67 fF for stage 1
and 2.87 and 2.48 fF for stage 2 at every corner.

| pair | corner | Cgd | Cn | Cn/Cgd | Cgd, coupling out | Cn, coupling in | Cn/Cgd, coupling in Cn |
|---|---|---|---|---|---|---|---|
| stage 1 | tt_027C_1v80 | 49.6 fF | 37.8 fF | 0.76 | 52.5 fF | 40.7 fF | 0.77 |
| stage 1 | ss_085C_1v71 | 47.5 fF | 44.0 fF | 0.93 | 50.4 fF | 46.9 fF | 0.93 |
| stage 1 | ss_n40C_1v71 | 47.5 fF | 44.0 fF | 0.93 | 50.4 fF | 46.9 fF | 0.93 |
| stage 1 | ff_n40C_1v89 | 51.9 fF | 32.2 fF | 0.62 | 54.8 fF | 35.1 fF | 0.64 |
| stage 2 | tt_027C_1v80 | 42.8 fF | 34.5 fF | 0.80 | 45.5 fF | 37.1 fF | 0.82 |
| stage 2 | ss_085C_1v71 | 41.5 fF | 40.2 fF | 0.97 | 44.2 fF | 42.9 fF | 0.97 |
| stage 2 | ss_n40C_1v71 | 41.7 fF | 40.2 fF | 0.96 | 44.4 fF | 42.9 fF | 0.96 |
| stage 2 | ff_n40C_1v89 | 44.2 fF | 29.3 fF | 0.66 | 46.9 fF | 32.0 fF | 0.68 |

Both stages come nearest full neutralization at the slow corners, as the MIM plates spread up
while Cgd falls.
Counting the coupling in Cn moves each ratio a little towards 1 and changes neither K nor Gmax.
The plots show K and Gmax of each extracted pair against Cn, with the drawn Cn marked (`make cn`).
`make cn` prints the table of each stage both ways and plots the first, since moving the coupling
only shifts the curves along Cn by the mean coupling.

With the four Cn MIMs taken out of the extracted core, the whole amplifier loses 2.4 to 2.5 dB
of gain and gains 0.57 to 0.69 dB of NF at tt_027C_1v80 and both slow corners, and its S12
rises from -84 to -104 dB to -58 to -60 dB. K stays above 118, and S11 in the band moves from
-10 to -14 dB to -15 to -18 dB (`make sweep-neutralization` at commit bac3b63, whose circuit is
that of commit 413de76).

![Cn of stage 1](doc/cn_stage1.png)

## Tests

`make unit` runs the pytest tests in `tests/`: the Cn tool on an analytic FET pair, the
worst-case picker in both orders, broken and missing input files, known answers for every
measurement, the netlist lookup on extracted-style netlists (renumbered, reversed and split
devices), the device fit against a linear device with a negative gm, the Cn MIMs taken out
of an extracted-style core by their nets and the coupling between their plate nets with
unequal sides in either order, the two-tone DFT and the IIP3 of a cubic stage
against its closed form, the drift of gain and bias nets over a long tone, the terminal
voltages of nfets and pfets in either listing with a forward junction left out, the
replay of square-law tails and followers against their closed form, and the imports of the
modules in `pelvane/`, which must hold no circle, even through an import inside a function,
and the netlist column of the `make` summary for an extracted core, a schematic run and a run
folder without its cells, which must fail. The sweep code
is tested on the wide-band figures (spot values, band edges and the gain's peak between grid
points), on the coil variants and their run folders, and on each sweep target with made-up
runs in which a corner or a variant fails, and the recovery after a tone on exponential returns
of known time constant. One case is a listed miss (an expected failure that
does not fail CI): `test_bottom_plate_changes_k` expected an ideal bottom plate to move K,
which a lossless shunt capacitor cannot do.

Three planted faults run in `signoff run signoff/pelvane.toml`. `startup_kick_on_pd` gates the
bias loop's start-up kick by PD, and the startup row catches it. `rdeg_in_two_halves` draws
Rdeg as two series halves, one each side of the axis, which LVS merges and passes, while the
extra contact heads raise Rdeg from 203 to about 278 ohm. Stage 2 then has less gain and more
noise, and the nf row catches it at 5.00 dB at ss_085C_1v71 (`signoff run` at commit 413de76). `ib1_mirror_width_slip` writes the second IB1 mirror unit of the bias block w=13.6 in
place of w=136, which cuts IB1, and with it M1's current, by about 40%. The nf row catches it
(5.65 dB at ss_085C_1v71 at commit 413de76), and the model follows it, since its parameters come from the
circuit: its gain falls from 19.01 to 16.86 dB and its NF rises from 4.41 to 5.58 dB there,
beside the transistors' 19.09 to 16.92 dB and 4.46 to 5.65 dB at commit bac3b63 (`make sweep-model`, which
plants the fault in a temporary copy of the tree, section The model under a planted fault).

The model bench's fitting code is tested on an extracted-style amplifier with ESD diodes at the
pads (every element found and read, a capacitor across Ld, a diode with its own series resistor
and a MIM on D2 in the core read, a stray element on the pad or a missing coil, MIM or resistor
failing), on the pad's kit diodes read at the operating point against the pad's AC admittance,
on the kit's subcircuits read through a header's includes, on device admittances with a swapped
sign caught, on resistor networks in series, parallel and bridge, on the transfer fit against
transfers of known shape, on the IB1 fault planted in a copy of the tree only, and on a bench
run with no environment or a netlist without the core, which must fail.

## Documents

| document | contents |
|---|---|
| `doc/datasheet.md` | the datasheet: pins, operating conditions, coil conditions, results by corner, the model and what changed from the mm-wave form |
| `doc/design_review.rst` | findings of the design review and the run that covers each |
| `doc/failures.md` | design failures met on the way, with cause and fix, and the attempts at the noise margin |
| `doc/crossings.md` | the short benches at the crossings of the ranges |
| `doc/sweeps.md` | the long sweeps, one section for each make target, failures included |
| `signoff/pending` | every open item with its reason |
