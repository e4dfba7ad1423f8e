# Drawn core

pelvane_core holds both differential pairs, their Cn plates, the stage-1 loads, the stage-2
tails and degeneration, the Q-spoiling resistors, the replicas of both bias mirrors, the stage-1
follower and the decoupling MIMs. It is drawn in Magic from the kit's device generators by
`layout/pelvane_core.tcl`, and `make layout` writes it to `build/layout/` as .mag and GDS.
`make picture` redraws [the picture](layout.png) from the GDS.

The core is mirror-symmetric about a vertical axis, with the P half on the left and the N half
on the right. The procedure `half` draws one half and is called twice, with x mirrored and the
P and N nets swapped. Stage 1 sits at the bottom, the stage-1 loads and the stage-2 tails above
it, and the stage-2 pair and its loads at the top. VSS runs along the bottom and VDD along the
top. The bias parts stand on the left and the decoupling on the right, outside the halves.

| port | edge | connects to |
|---|---|---|
| GP, GN | bottom | the gates of M1 from the match |
| S1P, S1N | bottom | M1's sources, to the degeneration coils |
| D2P, D2N | top | M2's drains, to Ld and the buffer |
| IB1, IB2 | left | bias currents from the bias block |
| VDD | top | supply |
| VSS | bottom | ground |

D1P and D1N, M1's drains and M2's gates, carry labels but are no ports.

## The quads

Each pair, and the tails, is a cross-coupled quad drawn by the procedure `quad`. A half holds
its own device's group in the lower row and the other half's group in the upper row, so each
device has one group on each side of the axis, on a common centroid. Stage 1 has 22 fingers a
group, the stage-2 pair 18 and the tails 15, all of 4 um. Every group is strapped by the
procedure `mos`: metal-1 gate bars above and below joined by frames, and the source and drain
stripes through metal-2 fingers to a bus below and a bus above, each via of several cuts over
nearly half the stripe. Poly bars join the ends of the fingers at both ends of a group, so that
each finger is fed from both ends through the generator's contacts, which it places at
alternate ends.

The gates and drains of the two rows cross the axis in a channel between the rows, and the
upper row's sources cross over the ring above it. Each crossing is a metal-3 track at its own
height for each net, fed by a stub from a gate bar or a bus in the gap at the axis. The tracks
run from the bottom: D1N (or the quad's N drain), GP, GN, D1P, so that each gate lies beside
the other side's drain. Outside each quad's ring stand three metal-2 columns: the drain column,
which rises to the next stage, and the source and gate columns, which fall to the ports or the
parts below.

| group | matching as drawn |
|---|---|
| M1a/M1b, M2a/M2b, tails | common centroid in two rows, one dummy finger at each end of each row and a p-tap ring |
| M1r, M2r | in a slot of their quad's lower row on the P side, between dummy fingers; an equal dummy fills the N side's slot |
| Cn1a/Cn1b, Cn2a/Cn2b | one plate over each side's upper row, top plate in metal 4 to that row's gate bar, bottom plate to the side's drain column |
| R1, Rq | two strips a side in the order P N N P, fed from a metal-2 bar for each net, VDD on a metal-1 bar over the upper heads |
| Rdeg | on the axis, between the tails and the stage-2 pair |
| Rb | four series pieces beside each gate column |

Each quad carries Magic's fill-blocking layer from its ring's bottom edge to its top, and each
MIM with a margin. A p-tap strip runs across the core between the stage-1 loads and the tails,
and the follower and its load have their own ring.

## Extraction

The sign-off extracts the core with its capacitance only. `signoff extract
signoff/pelvane_core.toml` writes that netlist to `build/extracted/pelvane_core.spice` in a few
seconds, and a sign-off run leaves the same netlist in its folder. Its ports keep upper-case
names and its internal nets lower-case ones (d1p, s2p, t2p). The series resistance of the wiring
is not in that netlist, so every simulation leaves it out.

## Series resistance

`make resistance` runs `layout/resistance.tcl` in Magic on the built GDS. The script flattens
the core, so that every device terminal lies in the cell that is extracted, and makes D1P and
D1N ports at their labels and S2P and S2N ports at a node of one of M2's sources, since Magic's
resistance extraction roots a net's network at a port. It then runs the resistance extraction
of every port's net and writes `build/resistance/pelvane_core.spice`, in which each net's
wiring is a network of resistors between the port and the terminals of its devices.

Each figure is the energy-equivalent resistance of a path. The port is grounded, an equal
share of 1 A leaves each device terminal of the path, and the resistance is the sum of each
terminal's voltage times its current. This is the series resistance that dissipates what the
distributed network dissipates when the fingers draw equal currents. The D1 and S2 paths run
between two groups of terminals, with equal shares leaving one group and entering the other.

Magic places a MOS gate's terminal in the middle of its finger, with a resistor of the finger's
poly to each poly bar. The first gate row includes them, and the row "to the poly of M1's
fingers" stops at the bar ends of them, so it holds the wiring, the generator's contacts and
the poly bars. The device models carry no gate resistance. A finger fed from both ends acts as
about a twelfth of its poly's resistance rather than the quarter that Magic's two halves give,
about 2.4 ohm a side for M1, so the first row is an upper estimate and the second row plus
2.4 ohm is the estimate to use.

<!-- resistance begin -->
Generated by `make resistance` at commit 413de76 from `build/resistance/pelvane_core.spice`, Magic's resistance extraction of the drawn core (extracted layout).

| path | P side, ohm | N side, ohm | N less P, ohm |
|---|---|---|---|
| GP, GN to M1's gates | 15.87 | 15.97 | +0.10 |
| GP, GN to the poly of M1's fingers | 8.17 | 8.27 | +0.10 |
| S1P, S1N to M1's sources | 2.90 | 3.01 | +0.11 |
| D2P, D2N to M2's drains | 5.35 | 5.65 | +0.30 |
| D1P, D1N from M1's drains to M2's gates | 24.89 | 25.23 | +0.34 |
| D1P, D1N from M1's drains to the poly of M2's fingers | 15.48 | 15.81 | +0.34 |
| S2P, S2N from M2's sources to the tails' drains | 7.97 | 8.38 | +0.41 |
<!-- resistance end -->
The wiring is not yet carried at the core's ports. With 8.2 ohm more on each gate in the
match, 2.95 ohm in series with each Ls and 5.5 ohm with each Ld, NF at ss_085C_1v71 is 5.14 dB
against the row's 4.5 dB and 4.46 dB without them (noise bench on the extracted core at commit
413de76). The gate costs 0.37 dB, the source 0.23 dB and the drain 0.06 dB. The attempts to
make room are in Design failures, Series resistance of the redrawn core at the ports, and the
item stands in `signoff/pending`.

## Capacitance of the twin nets

Each P net of the signal path has its twin in the N half. The table below gives each net's
plain capacitance in the sign-off's extracted netlist, to VSS, to VDD, to its twin, across to
the other half's other signal nets (GN, D1N, D2N, S1N, S2N and T2N for a P net), to its own
half's other signal nets and in total. The kit's MIMs and junctions are not counted, and the
total also holds the couplings to the shared nets of the bias and the decoupling. Each N row
gives, in parentheses, its difference from the P row over the mean of the two, where either
is at least 0.1 fF.

The Cn table gives Magic's capacitance between the two nets of each Cn MIM, which it counts
beside the kit's device, with the plate on the P half's drain first. Any other coupling
between the same two nets is included.

<!-- capacitance begin -->
Generated by `make resistance` at commit 413de76 from `build/extracted/pelvane_core.spice`, the sign-off's extraction of the drawn core (extracted layout, capacitance only).

| net | to VSS, fF | to VDD, fF | to the twin, fF | across, fF | own half, fF | total, fF |
|---|---|---|---|---|---|---|
| GP | 17.56 | 0.00 | 0.91 | 3.03 | 20.35 | 43.51 |
| GN | 17.85 (+1.7%) | 0.11 (+200.0%) | 0.91 | 3.58 (+16.6%) | 21.03 (+3.3%) | 44.28 (+1.8%) |
| D1P | 35.10 | 0.36 | 7.32 | 6.12 | 61.86 | 112.60 |
| D1N | 33.69 (-4.1%) | 0.36 (+0.0%) | 7.32 | 6.02 (-1.6%) | 63.90 (+3.2%) | 112.23 (-0.3%) |
| D2P | 12.11 | 0.82 | 3.30 | 2.98 | 34.81 | 54.02 |
| D2N | 11.51 (-5.1%) | 0.85 (+3.1%) | 3.30 | 2.55 (-15.6%) | 36.01 (+3.4%) | 54.21 (+0.4%) |
| S1P | 12.55 | 0.00 | 0.83 | 0.48 | 43.89 | 59.73 |
| S1N | 12.36 (-1.5%) | 0.04 | 0.83 | 0.47 (-2.4%) | 44.47 (+1.3%) | 59.45 (-0.5%) |
| S2P | 18.75 | 0.00 | 2.42 | 0.90 | 52.74 | 87.96 |
| S2N | 19.06 (+1.6%) | 0.00 | 2.42 | 0.64 (-33.3%) | 54.43 (+3.1%) | 89.93 (+2.2%) |
| T2P | 14.60 | 0.11 | 0.83 | 0.18 | 15.48 | 45.21 |
| T2N | 14.30 (-2.1%) | 0.12 (+8.8%) | 0.83 | 0.43 (+82.8%) | 16.53 (+6.6%) | 45.10 (-0.2%) |

| Cn plates | on the P drain, fF | on the N drain, fF | N against P |
|---|---|---|---|
| Cn1, GN-D1P and GP-D1N | 3.15 | 2.67 | -16.8% |
| Cn2, D1N-D2P and D1P-D2N | 2.87 | 2.48 | -14.5% |
<!-- capacitance end -->

The totals of the twins agree within 2.2%, but not every part of them within 2%. Two nets
cannot cross the axis at one height, so the P and N tracks of a crossing lie at different
heights, and each net's stubs cross a different set of the other tracks. The Cn couplings of
the two sides differ by 0.5 fF (Cn1) and 0.4 fF (Cn2), 1% of the pair's Cgd, and D1 and D2
have 4 to 5% more coupling to VSS on the P side. The crossings and the bias parts, which stand
on the left only, are the likely causes; neither was traced further. The corecn bench states Cn/Cgd
with and without the coupling between each Cn's plate nets counted in Cn; it moves each ratio
by 0.02 at most.
