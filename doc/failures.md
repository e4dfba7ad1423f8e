# Design failures

Each entry is a failure met while the amplifier was brought up and drawn, with its cause and the
fix. Figures are from `signoff sim` at the corner named, on the schematic up to the bias-tracking
entry and with the extracted core after it.

## Noise figure of 7.6 dB in the first chain

The first chain (R1 of 100 ohm, Lg of 12 nH, Rdeg of 320 ohm) gave an NF of 7.6 dB at
tt_027C_1v80. The input was far off match (26 + j44 ohm per side), so stage 1 gave only 15 dB,
and Rdeg and Rq, referred through that gain, made 38% of the output noise. Lg went to 10 nH,
R1 to 150 ohm and Rdeg down, which brought the NF to 2.7 dB.

## Input resistance half of 100 ohm

With Lg tuned out, the differential input resistance stayed near 50 ohm whatever Ls was. The
shunt capacitance at the pad (Cpad and the bottom plate of Cb) forms an L-section with Lg that
steps the gate loop's resistance down, and a smaller M1 made it worse. The bottom plate of Cb
had been taken as 2% of 5 pF (100 fF). The kit's extraction tables give 12.4 aF/um2 and
41 aF/um for met3 over the substrate, about 40 fF for the 50 um plate, and with that estimate
and M1 at 44 fingers of 4 um, S11 came to -12 dB at tt.

## Bias ratios off by DIBL

M1 drew 1.71 mA and each follower 1.24 mA where 1.4 and 0.8 mA were planned. The replica M1r
and the sink mirror diode sit at a drain voltage of 0.6 to 0.75 V, while M1 and the sinks work
near 1.6 V and 0.9 V, and at these lengths DIBL raises the ratio by 25 to 50%. The replica was
made 10.5 um (3 fingers) and the sinks 32 um, sized on the simulated ratio.

## Compression in stage 2

With Rdeg at 100 ohm and tails of 1.2 mA, the input P1dB was -21.95 dBm at tt, and lowering the
stage-2 load did not help. At -22 dBm stage 1 puts 290 mV peak across the stage-2 inputs, and
the differential current through Rdeg exceeded the tail current. The tails went to 1.5 mA and
Rdeg to 200 ohm, which gives -17.7 dBm at tt and -19.8 dBm at ss_n40C_1v71.

## Tail noise in stage 2

With Rdeg at 300 ohm the NF rose to 4.4 dB at tt, and F - 1 of stage 2 was 1.07, of which 0.76
came from the tail transistors. With Rdeg between the sources of a split-tail pair, each tail's
noise current flows mostly through its own side and so appears as differential output noise.
Each tail now has a 200 ohm res_high_po in its source and its mirror diode 30 times that, which
cut the tails' share about fivefold. Stage 2 now gives F - 1 of 0.34 at tt.

## Noise source not at 290 K

The noise figure from the input-referred noise and the one from the output shares disagreed by
0.39 dB. A lone resistor with `temp=16.85` in ngspice 45 made the noise of 317 K, not 290 K,
at any circuit temperature, and an expression with `temper` in `dtemp` made no noise at all.
The noise bench now keeps the source resistors noiseless, and the post adds the noise of
100 ohm at 290 K, which is the IEEE definition.

## Start-up figure passing with a dead bias loop

With the start-up path disabled, the supply current after the ramp was still 0.81 to 1.07 mA,
and 1.07 mA at ff_n40C_1v89 passed the 1 mA row. The follower gates sit at VDD through Ld, so
the followers drive the mixer model's 2 kohm whatever the bias does. The bench now takes the
mixer model's current out of the figure, which then reads microamps with the loop dead and
4.9 to 9.0 mA with it running. The planted fault `startup_kick_on_pd` keeps this covered.

## Power-down current through the follower switch

At ff, 85 C and 1.71 V the supply current with PD high was 2.1 uA, all of it leakage through
the 80 um pfet_01v8 that switches the followers' supply. A pfet_01v8_hvt of 240 um leaks about
30 nA there and drops only 33 mV when on. The corner ff_085C_1v71 was added to the sign-off
configuration to keep the case.

## Power-down current read too early

The first pd bench read 7 to 11 uA, 8 us after PD rose. An operating point with PD high gave
24 nA. Nodes left floating by the power-down, such as the stage-2 sources, charge slowly
through subthreshold current. The bench now reads the current over the last 50 us of a
millisecond, which gives 0.07 to 0.25 uA.

## Bias block

The bias loop, without cascodes, moved its current by 9% per 100 mV of supply and its gm times
Rbm fell to 0.69 at ss_n40C_1v71. MN2's drain followed VDD while MN1's sat at its gate, and the
DIBL difference at L = 0.15 um added to the voltage across Rbm. Two nfet_01v8_lvt cascodes now
hold both drains at 0.23 V, for 0.9% per 100 mV and gm times Rbm of 0.85 to 0.88.

The start-up kick first injected into nbias and stalled as a source follower at ss_n40C_1v71,
so the loop came on 8 us after VDD reached 1.71 V. The kick now pulls pbias to VSS, and the
loop comes on within 8.4 us of the start of the ramp.

A 0.42/20 um pfet_01v8 stopped the slow-corner runs with a model error (Pclm negative), and
there is no model bin at L = 50 um. The weak start-up pull-up is 0.42/4 um with nbias on its
gate.

## Bias tracking and the noise margin

The first circuit's bias held gm times R of the loop's own unit, but gm of M1 still spanned
15.7 mS (ss_085C_1v71) to 39.1 mS (ff_n40C_1v89), and gm1 R1 spanned 2.74 to 4.91. The loop's
unit ran at twice M1's current density, and the diode replica M1r sat 0.9 V below M1's drain,
so DIBL set its 1:16.8 width ratio to 1:28 in current. The unit is now one 4 um finger of M1
at M1's density, and M1r is two such fingers whose drain an lvt source follower lifts to
1.2 to 1.5 V. The figures below are from `signoff sim` of the ac bench on the schematic.

| corner | gm1 before | id1 before | gm1 after | id1 after | gm1 R1 before | gm1 R1 after |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 21.9 mS | 1.41 mA | 20.3 mS | 1.27 mA | 3.28 | 3.03 |
| ss_085C_1v71 | 15.7 mS | 1.13 mA | 15.8 mS | 1.14 mA | 2.74 | 2.75 |
| ss_n40C_1v71 | 18.8 mS | 0.99 mA | 17.0 mS | 0.87 mA | 3.11 | 2.82 |
| ff_n40C_1v89 | 39.1 mS | 2.07 mA | 29.4 mS | 1.42 mA | 4.91 | 3.69 |
| ff_085C_1v71 | 26.3 mS | 2.00 mA | 23.0 mS | 1.69 mA | 3.46 | 3.04 |

What remains is mostly at fast and cold with the high supply, where M1's drain is 0.5 V above
the replica's and its gm per ampere is 20% above the unit's. A replica drain that tracks D1
would need an amplifier in the loop, and was not tried.

The follower made the replica's gate a node that only its load discharges. With a 0.5 um load
device the 10 pF of DC blocks on the gates held them at 0.36 V for a millisecond after PD
rose, and M1 drew 4.8 uA at ss_085C_1v71. The load is now one 4 um finger (0.41 uA at
ff_085C_1v71), and the bias block holds IB1 at VSS under PD.

Each attempt at the noise margin is listed with its figures on the schematic. The binding
corners are ss_085C_1v71 for NF, ss_n40C_1v71 for P1dB, tt_027C_1v80 for power, and the
crossing ff_n40C_1v89_rchigh, where P1dB was -21.89 dBm before.

| attempt | change | NF, ss_085C_1v71 | P1dB, ss_n40C_1v71 | P1dB, crossing | power, tt |
|---|---|---|---|---|---|
| 1 | bias tracking alone | 4.04 dB | -18.90 dBm | -20.02 dBm | 13.18 mW |
| 2 | Rdeg 130 ohm, Rq 336 ohm | 3.67 dB | -20.75 dBm | -22.36 dBm | 13.18 mW |
| 3 | Rdeg 162 ohm, Rq 380 ohm | 3.85 dB | -19.71 dBm | -21.24 dBm | 13.18 mW |
| 4 | as 3, IB1 6% up, follower load of 4 um | 3.80 dB | -19.81 dBm | -21.30 dBm | 13.33 mW |

Attempt 2 failed at the crossing. Stage 2 compresses first there, because its tails follow the
loop's current, which falls as 1/(mu R^2) with fast devices and high resistors, while its
input swing is held by gm1 R1. Attempt 4 is the circuit.

## Drawing the core

The two stages were first drawn as separate cells, each clean in DRC and LVS on its own, and then
joined. These failures came up on the way.

| failure | cause | fix |
|---|---|---|
| "Can't place a cell on an exact copy of itself" | two identical generated cells at the same spot | each device is generated at its own staging spot, then moved |
| gencell picks up an old device | stale .mag files in the output folder | the script deletes build/layout/*.mag and *.gds first |
| Magic's own `port` and `snap` commands stop working | procs of the script with the same names | renamed to `pin` and `on_grid` |
| floating gate fingers at l = 0.15 um | the generator contacts alternate fingers at top and bottom | gate straps at both ends, joined by frame verticals |
| via1 on a diffusion stripe fails | the generator's metal-1 stripes are 0.23 um, via1 needs 0.26 um | metal 1 widened under each via |
| P+poly.1a in Magic only, on Rdeg | the generator draws 0.16 um less body than l, 0.34 um at l = 0.5 | Rdeg is now 1.6 um long |
| capm.11 on the Cn plates | metal 3 of the plate's own net within 1.34 um of the MIM layer | bottom plates leave on their outer side, Cn gaps of 1.4 um |
| a folded Rb extracts 36.23 um for 40 um | the snake generator measures its legs differently | three equal series pieces, which LVS merges |
| 46 fF from D1 to S1 per side | full-length metal-2 fingers on both stripe nets | drains take vias on the upper 45% of each stripe and sources on the lower, 31 fF |
| a Tcl error still exits Magic with 0 | Magic's batch mode | the whole drawing runs in `catch`, which prints the error and exits 1 |

## NF lost to extraction

The first amplifier run with the extracted core gave 4.49 dB of NF and -7.09 dB of S11 at
ss_085C_1v71, where the schematic with wire estimates had given 3.80 dB. Stage-1 gain there fell
from 17.7 to 16.0 dB. Adding the extracted couplings to the schematic one group at a time showed
the causes: the wiring on the gates (10 fF to the source and 7.7 fF to the drain per side) cost
0.35 dB, the 90 fF of wiring on each D1 node 0.27 dB, and the rest 0.16 dB. The cancelling Cn
of both pairs rose with the gate-drain wiring (44.0 to 48.0 fF and 42.0 to 43.9 fF at tt).

| step | change | NF, ss_085C_1v71 | S11, ss_085C_1v71 | P1dB, ss_n40C_1v71 |
|---|---|---|---|---|
| 1 | first extracted run, Cn1 4 by 4.4 um and Cn2 4 by 4.45 um (0.79 and 0.87 of the extracted cancelling Cn) | 4.49 dB | -7.09 dB | -18.48 dBm |
| 2 | R1 180 ohm, Lg 9.4 nH | 4.12 dB | -7.66 dB | -19.34 dBm |
| 3 | R1 200 ohm | 4.02 dB | -7.66 dB | -19.59 dBm |
| 4 | M2 of 32 fingers, Cn2 4 by 3.55 um | 3.90 dB | -7.64 dB | -19.59 dBm |
| 5 | M2 of 36 fingers, Cn2 4 by 4 um | 3.96 dB | -7.65 dB | -19.60 dBm |
| 6 | Ls 1.6 nH | 4.00 dB | -7.94 dB | -19.55 dBm |

Step 4 broke the rule of Cn plates of at least 4 um a side, so step 5 went back to the smallest
M2 that a 4 um plate neutralizes at 0.87. Step 6 trades 0.05 dB of NF for 0.3 dB of S11,
because the input's real part (42 ohm differential at ss_085C_1v71) and not its reactance limits
S11 there. Power at tt stayed at 13.18 to 13.24 mW through all steps.

## Noise shares lost on the extracted core

The first noise run on the extracted core failed its own check: devices placed in no group held
11.5% of the output noise. Extraction lists alternate fingers of a pair with drain and source
swapped, and Rb comes out as three series pieces joined by nets that only wiring capacitance
touches. The post now takes drain and source in either order and places a resistor by the ends
of its series chain.

## A layout fault that the Cn row could not see

The plan named a gate feed run over its own drain as the layout slip for the Cn row. By the
kit's extraction tables (86 aF/um2 between metals 3 and 4, plus fringe), a feed run in metal 4
over the 35 um drain trunk adds about 10 fF per side, which would move stage 1's Cn/Cgd at
ff_n40C_1v89 from 0.64 to about 0.55, inside the row's range. This is an estimate: the one such
feed that was drawn shorted the gates through the source crossings and was not run further.
Metal couplings here are a few fF against pair capacitances of tens of fF, so no routing slip
short of a large plate reaches the row. The planted layout fault is therefore Rq drawn in series pieces: LVS
merges series pieces by their total length, but each piece brings its own contact heads, and the
extracted Rq was 2.2 times the schematic's. The ip1db row caught it. With the 9 nH load and
Rq of 298 ohm the pieces give 2.4 times, P1dB stays above its row (-20.38 dBm at ss_n40C_1v71),
and the sink_ratio row catches it instead (0.77 there, commit fed10a0).

## Model current that did not match the device alone

The first model bench rebuilt each device alone from the terminal voltages that BSIM4 reports,
and M1 alone drew 1.226 mA against 1.237 mA in the amplifier. Those voltages are the intrinsic
ones, inside the kit device's source and drain resistance. The bench now takes the terminal
voltages from the nodes that the device's nets reach in the simulated netlist, and a device
alone must match its current in the amplifier within 0.1%.

## Model compression

The model's input P1dB came out pessimistic at first. Five forms of the devices' compression
were tried at tt_027C_1v80 against the transistors' -17.97 dBm (-18.96 dBm in the first two,
whose testbench drove the source floating, not one side to ground as the p1db bench does).

| attempt | compression of each device | model P1dB |
|---|---|---|
| 1 | symmetric, gm vlin tanh(v / vlin) with vlin = Id / gm | -25.9 dBm |
| 2 | symmetric, vlin from a least-squares fit to the device's DC transfer up to cut-off | -22.2 dBm |
| 3 | symmetric, vlin where the DC transfer falls 1 dB below gm v | -21.9 dBm |
| 4 | gm v rising, Id tanh(gm v / Id) falling, written as a conditional | -23.5 dBm |
| 5 | gm v rising, 2 Id tanh(gm v / 2 Id) falling, with a smooth step between | -17.5 dBm |

In attempts 2 and 3 the odd part of M1's and M3's current never fell below gm v, since both
sit near moderate inversion, where a pseudo-differential transfer expands. The only limit left
was stage 2's tail current, taken at DC, where it holds the sides' currents equal and opposite.
At 2.44 GHz the capacitance of S2 carries part of that current, and a class-A side is limited
only as it cuts off: a square-law side is linear until its gate falls by the overdrive 2 Id/gm.
Attempt 5 bends the falling swing by tanh on that scale and leaves the rising swing linear. It
was chosen after attempt 4 and after scale factors of 1, 2 and 3 on Id/gm were run at tt only
(-23.5, -17.5 and -13.9 dBm). The factor 2 is the square-law overdrive, and it was then run at
the other four corners with no change, where the model's P1dB lies 0.1 dB below to 1.1 dB above
the transistors'. Attempt 4's conditional also cost 0.3 dB of small-signal gain in ngspice's AC
analysis, although both branches have the slope gm at zero, so the step is now a smooth tanh.

## The row without Cn2

The plan held that a model run without its Cn2 term fails the row model_gain. It does not: at
the five corners the error without Cn2 is 0.2 to 0.8 dB against 1 dB (`make sweep-model`,
section Model terms left out of the sweep record), since Cn2 moves the forward gain at 2.44 GHz
by less than 1 dB. A run without Cn1 or without the extracted wiring fails it at every corner.
With the model in the package and each device's compression from its own transfer, the error
without Cn2 is 0.21 to 1.02 dB, and the row fails at ss_085C_1v71 only. With the ESD diodes and
the stage-2 load of 9 nH it is 0.11 to 0.60 dB at commit fed10a0, and the row passes.

## Model without the chip's supply in the package

Once every bench ran through the package, the model's AC and noise runs worked and its
compression transient did not. ngspice stopped each power with "timestep too small" at the
VDD bond wire and "singular matrix" at the model's D1N. The model drew its loads from VDD with
nothing between VDD and VSS on the chip, so its VDD node hung on 1 nH alone. The model now
carries the chip's supply as the circuit has it, each value read from the simulated netlist:
the four decoupling MIMs (3.40 pF with the wiring across them at tt_027C_1v80) in series with
their damping resistors (32.4 ohm), the capacitance across the rails (86 fF), and the
followers' supply through M5 (its channel and capacitances from the device alone) with Cdf
(1.28 pF). The transient then runs at every corner.

## Model compression from each device's transfer

Attempt 5 of the entry above chose its factor 2 by trying 1, 2 and 3 against the transistors,
and its falling swing ran to -Id, a negative current. Each device's channel current now comes
from its own DC transfer: the fingers of M1, M2 and M3 alone at their operating point, drain
current swept against gate voltage over four times Id/gm either way, fitted by
id (softplus(x + v/s) / softplus(x))^alpha with slope gm at the operating point. The fits hold
to 0.4 to 0.8% rms and 0.9 to 2.6% at worst of the bias current at the five corners. Four ways
of adding the drain and body to that transfer were run at tt_027C_1v80, in the package, against
the transistors' -19.22 dBm.

| attempt | drain and body | model P1dB |
|---|---|---|
| 6 | gds vds and gmb vbs added outside the transfer | -23.40 dBm |
| 7 | gds scaled by the side's current over Id, gmb outside | -21.25 dBm |
| 8 | drain as a shift of the gate drive by gds/gm, gmb outside | -20.77 dBm |
| 9 | drain and body as shifts of the gate drive by gds/gm and gmb/gm | -19.33 dBm |

The transfer alone expands: at 60 mV of swing its fundamental is 4% above gm v and its mean
current 18% above Id. In attempt 6 stage 2 lost 1.5 dB of gain at -20 dBm where the
transistors' stage 2 lost 0.25 dB. Node voltages showed why: the drain of M2 falls as its gate
rises, and in the device that lowers the current of the high half-cycle more than a linear
gds does, since the drain acts through the barrier like a shift of the threshold. The body
does the same as S2 and the outputs swing. Attempt 9 puts both into the gate drive, so a side
follows its transfer at every drain and body voltage and its current cannot fall below zero,
which a linear gmb term outside the transfer allowed. Its P1dB lies 0.1 to 0.3 dB from the
transistors' at the five corners, and its small-signal gain equals that of a linear form to
0.0001 dB, since the transfer's slope at the operating point is gm. gds, gmb and gm come from
the device alone, so the form holds no factor of its own. Attempts 6 to 9 were compared at tt
against the transistors, as attempts 1 to 5 were. Sweeps of the device alone with the drain
0.3 V either side and the body 0.2 V either side check the form apart from the amplifier: the
shift that maps each onto the transfer at the operating point is within 5 to 49% of
(gds vds + gmb vbs)/gm, worst with the drain 0.3 V low at ff_n40C_1v89.

The check's first measure, the largest current misfit over the whole sweep as a share of Id,
gave 24 to 45% at tt, set at the top of the sweep where the current is four to five times Id.
It said nothing about the swing the amplifier uses, and was replaced by the shift error over
currents of 0.1 to 3 times Id. Neither is a gate.

## Device figures from the extracted fingers

The model now reads each device in the extracted amplifier, where it is a set of 4 um fingers,
some listed with drain and source swapped. The simulator reports gm and the charge derivatives
of a swapped finger about its conducting source, and its junction capacitances about its
listed terminals, so summing those figures over fingers is unreliable. The fingers are instead
run alone at their terminal voltages, and their admittances at 10 MHz give gm, gds, gmb and
the terminal capacitances of the whole device. Four runs failed on the way:

| failure | cause | fix |
|---|---|---|
| "no such plot named noise1" after the admittance runs | the noise plot takes the next number after the AC plots | the noise run comes first |
| the tail's drain-to-source capacitance negative | an intrinsic charge derivative, negative in saturation, checked as a capacitance | only the five capacitances that the model uses are checked |
| M5 alone drew -1.713 mA against 1.713 mA in the amplifier | the simulator gives a finger's channel current in the direction it flows, the lone device the current into its drain | currents compared in magnitude |
| the sink's drain capacitance read 7.8 fF, without its junction | with the body on the source, the drain junction lies between drain and source | a device whose body is its source takes that capacitance as its drain's |

## M1's current in the schematic and the extracted core

At the resistor corners M1's current differed between the core's schematic and its extracted
netlist, and the plan blamed the resistor models. The extraction writes the kit's fixed-width
models (sky130_fd_pr__res_high_po_5p73 and so on) where the schematic writes the generic one
with w. A first comparison, run by hand without the sign-off's ngspice start-up file, showed
3.5% at tt_027C_1v80 too. That file sets HSPICE compatibility, under which ngspice bins a
multi-finger device by its finger width. Without it, M1 (w=176, nf=44) takes the model bin for
7 um and wider and each extracted 4 um finger the bin for 3 to 5 um. Run with that file, M1's
current (schematic over extracted) differs by:

| corner | schematic resistors | fixed-width resistors | devices as fingers |
|---|---|---|---|
| tt_027C_1v80 | 0.00% | 0.00% | 0.00% |
| ss_085C_1v71 | +2.16% | +2.16% | 0.00% |
| ss_n40C_1v71 | +3.07% | +3.07% | 0.00% |
| ff_n40C_1v89 | -2.76% | -2.76% | 0.00% |
| ff_085C_1v71 | -1.94% | -1.94% | 0.00% |

The resistor models change nothing. The kit's nfet_01v8 subcircuit adds a threshold shift at
the process corners that scales with the instance's w, and the schematic gives it the whole
device's width (176 um for M1, 8 um for the replica M1r) while the extraction gives it one
4 um finger. At ss, with 15 mV of corner shift, M1 gets 20.59 mV, M1r 22.16 mV and every
extracted finger 23.86 mV, so the schematic's M1 sits 1.57 mV below its replica and carries
about 2% more current. At ff the sign turns. Writing each multi-finger device of the core
schematic as its 4 um finger with m and mult equal to the finger count gives the extracted
current to five digits at every corner and passes LVS. The model reads the extracted netlist
in any case.

## Common-mode K in the package

With 1 nH in each of the VDD and VSS bond wires, the 4.5 pF of core decoupling resonated with
the supply loop near 1.6 to 2 GHz, and stage 1, which has no tail, saw that loop as its
common-mode degeneration. The common-mode K fell to 0.32 at ss_085C_1v71 and to -0.50 at
ff_n40C_1v89. The decoupling MIMs now carry 32 ohm in series (four 129 ohm strips), and Ls
returns to a ground pin of its own, VSS1. With those two the least common-mode K over the
corners was 1.35, and with the 2 pF MIM from VSS1 to VSS of the next entry it is 1.98
(ff_n40C_1v89, commit fed10a0).

## Compression in the package

Once the amplifier ran through its package, input P1dB at ss_n40C_1v71 fell to -21.4 dBm
against the row's -22 dBm. Stage 1's sources return through their own ground pin, and the
VSS1 and VSS bond wires carried the stage-1 and stage-2 currents apart, so the gate loop's
ground moved with the signal. A MIM of 2 pF from VSS1 to VSS in the match ties the two grounds
at RF: P1dB at ss_n40C_1v71 went to -19.3 dBm (-20.0 dBm with 1 pF), and the common-mode K rose
from 1.35 to about 2.

## Sinks at 1.3 times the load's peak current

At -22 dBm, ss_n40C_1v71, the followers' sinks carried 0.65 of the load's peak current, so the
followers nearly cut off at the P1dB row's own level. Doubling the sinks costs about 2 mW, so
the stage-2 tails pay for part of it. The ratio is the sink's rest current over the follower's
dip below its rest current (p1db bench, sink_ratio). Each attempt was run with the 2 pF ground
MIM in place:

| attempt | IB2 (tails) | IB3 (sinks) | sink ratio, ss_n40C_1v71 | P1dB, ss_n40C_1v71 | NF, ss_085C_1v71 | power, tt |
|---|---|---|---|---|---|---|
| 1 | 0.75 | 2.0 | 1.24 | -20.44 dBm | 4.23 dB | 13.56 mW |
| 2 | 0.69 | 2.0 | 1.28 | -21.01 dBm | 4.28 dB | 13.25 mW |
| 3 | 0.75 | 2.125 | 1.32 | -20.42 dBm | 4.22 dB | 13.74 mW |

Currents are relative to the mirrors' earlier sizes. Once the ESD diodes were in and Lg
retuned, the match gave more gain in the band and attempt 3 fell to 1.28 at ss_n40C_1v71
(`signoff run signoff/pelvane.toml`). Rq then paid for the rest: with Rq 298 ohm in place of
317 ohm (drawn strips 1.4 um), the ratio is 1.35, the gain at ss_n40C_1v71 is 20.9 dB, the NF
at ss_085C_1v71 3.97 dB against 3.94 dB, and the power 13.74 mW at tt (Rq of 1.5 um gave 1.31).
Attempt 3 with that Rq is built. With fewer tails
(attempt 2) stage 2 compresses first and P1dB falls, so the sinks cannot be paid for from the
tails alone. The power aim of 13.2 mW at tt is missed by 0.54 mW and the row of 14 mW is held.
Sinks fed through a MIM from the opposite output, to push current on the falling side, were
also tried and moved the followers' least current by too little to count.

## The noise aim of 3.7 dB at ss_085C_1v71

With the package, the 2 pF ground MIM and the sinks at 1.3 times the load's peak current, the
NF at ss_085C_1v71 is 4.22 dB, against the plan's aim of 3.7 dB and the row's 4.5 dB. Stage 2
and its load hold F - 1 of 0.76 of the 1.64 in all, more than M1's 0.40, because the tails run
at 1.14 mA to pay for the sinks. Each attempt below changes one thing from that circuit, with
the pad still the 150 fF estimate, and was run with `signoff sim signoff/pelvane.toml noise sp
ac` at ss_085C_1v71 and tran at tt_027C_1v80 on the extracted core:

| attempt | NF, ss_085C_1v71 | S11, ss_085C_1v71 | power, tt | outcome |
|---|---|---|---|---|
| IB1 10% up (output mirror w=150 in place of 136) | 4.06 dB | -8.29 dB | 14.09 mW | over the power row |
| R1 240 ohm in place of 200 (drawn strips 7.0 um) | 4.09 dB | -7.98 dB | 13.66 mW | 0.39 dB short of the aim |
| Rdeg 127 ohm in place of 162 (drawn strip 1.25 um) | 4.07 dB | -7.99 dB | 13.74 mW | 0.37 dB short; stage 2 gains 0.2 dB, which the sinks do not carry |

None reaches the aim alone. Added, the three gains come to 0.44 dB, which would still leave
3.78 dB, and the first breaks the power row; they were not built. These runs were made on the
circuit of commit 8f003ef, which had the package and the sinks but not yet the ESD diodes, and
were not repeated on a later circuit.

With the ESD diodes in place of the 150 fF estimate (141 fF a side at ss_085C_1v71 with the
pad and the DC block's bottom plate), Lg retuned to 10.2 nH and Rq at 298 ohm, the NF at
ss_085C_1v71 is 3.97 dB (`signoff run signoff/pelvane.toml` at commit fed10a0), 0.27 dB above
the aim and 0.53 dB inside the row. The aim stays open in the noise ledger.

## HBM transient with the plain kit diodes

With sky130_fd_pr__diode_pw2nd_05v5 and sky130_fd_pr__diode_pd2nw_05v5 at the pads, every HBM
transient stopped within 2 ns on a time step too small. In the sign-off's models these diodes
carry a series resistance of 981e-12 ohm um2 (600e-12 for pd2nw) over the area, so each has an
internal node behind a conductance of about 1e10 S. The kit's ESD variants of the same
junctions (sky130_fd_pr__diode_pw2nd_05v5_esd and _pd2nw_05v5_esd) have no internal resistance
and an explicit 1.11 ohm instead, and they run. The match uses them. Note that the plain
diodes of the kit's ngspice library (libs.tech/ngspice) scale the same resistance by 1e12, a
20 ohm diode at 29.7 um2, while the sign-off's models do not.

## HBM transient with a 0.15 um trigger inverter

The esd bench's rail clamp first drove its 4000 um nfet from an inverter of 0.15 um pfets.
The transient stopped at 0.34 ns at 1 kV and tt_027C_1v80, whatever the solver, integration
method or time step, as the clamp began to turn on. With the same pfets at 0.18 um it runs,
and the clamp's gate still rises within the HBM edge.

## P1dB transient with the pw2nd sidewall

With the pw2nd fingers' perimeter given to the kit's model, the p1db bench stopped on a time
step too small at -18, -16, -14 and -12 dBm at tt_027C_1v80 (the lower and higher powers ran),
and the model bench's compression run with it. With no diodes, or with pd2nw alone, it ran. The
pw2nd sidewall has a grading coefficient of 0.0009 and a built-in voltage of 0.2 V, and the
pad swings about 0 V. The pw2nd fingers now have no perimeter in the model, and Cswa and Cswb
(3.5 fF a side, the sidewall at its ss_085C_1v71 value) carry it. The pd2nw sidewall stays in
the model.

## S11 at the slow corners with the diodes

The pad with its diodes is 132 to 141 fF against the 190 fF of the old estimate and bottom
plate, so with Lg at 9.4 nH S11 at ss_085C_1v71 fell to -7.77 dB and at ss_n40C_1v71 to
-7.90 dB. Lg was swept from 8.6 to 11.0 nH at the five corners. 10.2 nH gives -9.64 dB at
ss_085C_1v71 and the lowest NF there (3.86 dB, 3.90 dB at 10.6 nH), and S11 is at most -9.6 dB
at every corner.

## 2 kV HBM at a 2 ns edge

At 2 kV with a 2 ns edge, before the stage-1 ground capacitor was merged, M1's peak gate voltage
was 3.50 to 3.96 V over the corners and passed 3.6 V at ss_n40C_1v71 (3.96 V) and ff_n40C_1v89
(3.61 V). The gate follows the pad through the DC block, and the pad sits one diode drop above
the rail, which overshot to 2.9 to 3.2 V while the clamp turned on. With a 5 ns edge the rail
peaks at 2.2 to 2.4 V and 2 kV holds: 3.19 V at tt_027C_1v80, 3.47 V at ss_n40C_1v71 and 3.18 V
at ff_n40C_1v89 (the other two corners were not run). The diodes add only about 0.3 ohm a side
in the kit's model, so a larger diode within the pad budget would barely move the level. That
was not run. The stated level is 1 kV, and the run at ff_085C_1v71 with 2 kV and a 2 ns edge did
not finish within 30 minutes.

## Stability sweep to 20 GHz

The sp bench's decade sweep of 0.1 to 10 GHz was first carried on to 20 GHz in one decade
sweep. ngspice then spaced the points so that 20 GHz was the last of them, 10 GHz was no longer
a point (the nearest were 9.46 and 10.02 GHz), and the 0.1 to 10 GHz figures would have been
read 0.5 GHz short of the window's edge, where common-mode K is still falling. A second decade
sweep from 10 to 20 GHz stopped at 19.95 GHz. The decade sweep now ends at 10 GHz as before, and
a linear sweep of 10 to 20 GHz in steps of 0.5 GHz runs beside it. The post fails when a sweep
does not reach both ends of its window or the two leave a gap.

## Beta multiplier without headroom

The cascodes of the beta multiplier had their gates on nbias, so each drain sat one cascode
Vgs below MN1's gate, at 0.15 to 0.16 V, and MN2's source is Rbm's 0.05 to 0.07 V above VSS.
The bias bench gave MN2 only 15 to 63 mV of Vds - Vdsat, and 15 mV at ff_085C_1v71 with a
gm/gds of 3.5. Rc, a res_high_po of 5.5 kohm, now carries MN1's branch current from XMP1 to
the cascode XMC1, and both cascode gates sit on its top, which lifts both drains by 0.11 to
0.17 V. The least Vds - Vdsat of the beta multiplier is 144 mV (MN2 at ff_085C_1v71) and
MN1 keeps at least 181 mV. A first try put Rc between the cascode diode and the gates of
MN1 and MN2, where it carries no current and moved nothing.

With MN2 out of the triode edge, the loop's current rose 3.3% at tt_027C_1v80 and 6.2% at
ff_085C_1v71, and Rbm went from 9.0 to 9.3 um to bring IB1 back to 53.07 uA at tt_027C_1v80
(53.19 uA before). The spread over the corners is slightly wider than before, because MN2 in
triode had cut the current most at the hot corners. The figures below are from the bias bench
of commit e2644d9 on the schematic of the bias block, the columns before on the circuit of
commit bce84c9.

| corner | IB1 before | IB1 after | MN2's margin before | least margin after |
|---|---|---|---|---|
| tt_027C_1v80 | 53.19 uA | 53.07 uA | 39 mV | 151 mV |
| ss_085C_1v71 | 50.19 uA | 50.26 uA | 24 mV | 149 mV |
| ss_n40C_1v71 | 38.54 uA | 37.84 uA | 63 mV | 154 mV |
| ff_n40C_1v89 | 55.23 uA | 55.05 uA | 51 mV | 145 mV |
| ff_085C_1v71 | 70.30 uA | 72.07 uA | 15 mV | 144 mV |

None of these attempts at the old spread worked. They were run on the bias bench's circuit
at each corner and not committed, and each ratio is to the same circuit at tt_027C_1v80:

| attempt | IB1 at ss_n40C_1v71 over typical | IB1 at ff_085C_1v71 over typical |
|---|---|---|
| before the repair | 0.725 | 1.322 |
| Rc of 22.5 um, K = 4 (built) | 0.713 | 1.358 |
| Rc of 18 um (MN2 122 mV over Vdsat) | 0.714 | 1.355 |
| K = 3 | 0.709 | 1.363 |
| K = 6 | 0.716 | 1.354 |
| K = 8 | 0.717 | 1.349 |

The current density of the loop's unit sets how the current moves with the corners, and K
barely changes it. Rbm at 1.41 um already varies less over the corners than R1 at 5.73 um, so a
narrower Rbm would narrow the spread only by breaking the tracking of gm1 R1. That was not
tried.

## Supply current after PD held up by M1's gates

At ff_085C_1v71 the supply current was 2.59 uA 100 us after PD rose and 0.44 uA at 1 ms,
and 2.49 uA of the first figure came back through VSS1, so M1 drew it. Under PD the bias
block holds IB1 at VSS, which turns the follower M1f off. M1's gates, each on its 5 pF DC
block, then discharge only through Rb into the follower load M1s, a diode in subthreshold
whose current falls tenfold for each 100 mV or so, so they stood at 0.23 to 0.49 V 100 us
after PD and at 0.14 to 0.42 V after 1 ms. IB2 and IB3 decay the same way through the
diodes M2r and M4r. An nfet of 0.42/0.15 um in pelvane_match now holds each gate at VSS
under PD, and two more in the bias block hold IB2 and IB3, as XMIB1 holds IB1. The current
100 us after PD is then 0.0006 to 0.056 uA, the same as at 1 ms (pd bench at commit e2644d9,
extracted core).

## M1's gate under HBM without a gate clamp

With the rail clamp stated as 2.0 V from the first picosecond (the esd bench's ideal clamp), the
2 pF DC block and the diodes of 104.5 um each way, a positive zap into RFINP with 2 nH in every
bond wire took M1's gate 3.67 V above its source at ss_n40C_1v71 (3.46 V at tt_027C_1v80). The
pad sits a diode drop of about 1.2 V at 0.65 A above VDD, VDD sits 2.0 V above VSS, and VSS
bounces 0.9 V above M1's sources on VSS1. The earlier RC-triggered nfet clamp of the bench
peaked at 1.77 V alone and 1.85 V in place, only briefly, and so hid the case: with it, 2 nH
gave 3.68 V with the 5 pF DC block. With the ideal clamp at 1.6 V the gate still reached 3.61 V.
The anti-parallel diodes between VSS and VSS1 took the negative zap from 3.47 to 2.31 V but the
positive one only from 3.68 to 3.64 V. A string of diodes from each gate to VSS1 was therefore
added, the next step that the plan names (runs on scratch copies of commit bce84c9 with these
changes, `signoff sim signoff/pelvane.toml esd` at ss_n40C_1v71).

## Gate clamp of two diodes

Two pd2nw diodes of one 0.45 by 10 um finger from each gate to VSS1 held M1's gate at 2.5 V
under every zap, but each conducted 94 nA at the gate's bias of 0.71 V at ss_085C_1v71, and
the string loaded the gate with about 18 uS and 10 fF at 2.44 GHz. That is a shunt of 55 kohm
on a node of about 1.3 kohm, and the NF at ss_085C_1v71 rose from 4.00 to 4.14 dB (Lg 10.8 nH,
extracted core). With three diodes the string conducts nanoamps less by three decades, NF is
4.02 dB and the gate peaks at 3.49 V at ss_n40C_1v71. Two fingers a stage gave 3.45 V for
4.04 dB, and a string to S1P in place of VSS1 (which needs two more ports on the match) gave
4.16 dB with two diodes, so the loss was the conduction, not where the string returns. Three
diodes of one finger are built.

## The pad budget with 102 um of diode perimeter

Five fingers each way in place of four, with the 5 pF DC block and the 60 um pad, gave 158 fF
at the pad alone at ss_085C_1v71, and 168 fF once the padcap bench counted the gate side of the
DC block too (the gate clamp and the wire there). The DC block went from 5 to 2 pF (its bottom
plate from 40 to 18 fF) and the pad from 60 to 50 um a side (32 to 23 fF), which leaves 137 fF
at ss_085C_1v71 and 13 fF for the gain step's switch. The 2 pF block adds 20 ohm of reactance
to the gate loop, which Lg takes up at 11 nH: NF at ss_085C_1v71 was 4.03, 4.02 and 4.03 dB at
Lg 10.5, 10.8 and 11.1 nH, with S11 at -8.8, -9.5 and -10.2 dB. With the 5 pF block and the
diodes, NF was 4.17 dB, and with a 3 pF block 4.13 dB.

## Input P1dB on the core's schematic

On the core's schematic, with the diodes, clamps and 2 pF DC block in place, input P1dB was
-23.34 dBm at ss_n40C_1v71 (sink ratio 1.17) and -21.33 dBm at tt_027C_1v80. Fundamentals of
each node showed where: at -22 dBm D1 had lost 0.27 dB and D2 1.32 dB, so stage 2 clips. The
pair's input swing of 0.34 V peak across Rdeg and its two 1/gm drives more current than a tail
carries at the cold corner. Each attempt below was run on a scratch copy of the circuit of the
time (commits dc2dfbf and 1f19492), with the schematic's P1dB at ss_n40C_1v71, the extracted
core's NF at ss_085C_1v71 and power at tt_027C_1v80.

| attempt | P1dB, schematic | NF, extracted | power | outcome |
|---|---|---|---|---|
| Rq 269 ohm in place of 298 (strips 1.1 um) | -23.38 dBm | - | 13.74 mW | stage 2's input clips, not its output |
| R1 164 ohm in place of 200 (strips 4.5 um) | -22.26 dBm | +0.26 dB (schematic) | 13.74 mW | misses the row |
| Rdeg 209 ohm in place of 163 (2.4 um) | -21.91 dBm | 4.36 dB | 13.71 mW | 0.09 dB to spare for 0.34 dB of NF |
| Rdeg 186 ohm, Rq 259 ohm, tails 17% up, sinks 12% down | -21.71 dBm | 4.22 dB | 13.99 mW | no room in the power row |
| Rdeg 203 ohm, tails 6% up, sinks 6% down | -21.76 dBm | 4.29 dB | 13.76 mW | |
| Rdeg 203 ohm, tails 8% up, sinks 8% down (built) | -21.67 dBm | 4.28 dB | 13.78 mW | sink ratio 1.37 extracted |

The sinks have room because a larger Rdeg lowers the gain after stage 1, and so the followers'
swing. The tails buy linearity at no NF, but each 1% of their current costs 0.04 mW, and the
power row has 0.26 mW to spare. The repair costs 0.26 dB of NF at ss_085C_1v71 and 0.04 mW.

## Resistance extraction of the hierarchical core

Magic's resistance extraction of the core as drawn gave networks for the ports only, and no
device terminal on them. The generated devices are subcells, so their gates, sources and drains
stayed on the bare net name and every path came out as 0 ohm. D1P, D1N, S2P and S2N got no
network at all, because the extraction roots a network only at a port. The resistance script
now flattens the core before it extracts, and makes D1P and D1N ports at their labels and S2P
and S2N ports at a node of an M2 source, in its flattened copy only.

## Gate resistance of one-ended fingers

The kit's generator contacts the fingers of a 0.15 um gate at alternate ends, so each finger is
fed from one end only. The match carried 3 ohm per side for the gates of M1, worked out for
fingers contacted at both ends. Magic's resistance extraction of the redrawn core with 4 um
fingers and no poly bars (the drawing of commit 9bf4863 with M1 and M2 back at 4 um fingers,
not committed) gave 25.6 ohm from GP to M1's gates, of which 5.9 ohm was wiring and the rest each
finger's contact and poly, which it lumps at the finger's middle (863 ohm a finger). Worked out
as distributed poly fed from one end, a finger is about 650 ohm and the 44 fingers of a side
about 15 ohm, five times the estimate.

Two repairs were tried on the extracted core at ss_085C_1v71, with the match's 3 ohm left in
place so that only the drawing changed:
- **2 um fingers** (88 a side, M1 and M2 alike). The finger poly falls to about a quarter, but
  NF rose from 4.39 to 4.73 dB (commit 9bf4863 against the same drawing at 4 um): the drain-to-gate coupling of M1's straps rose
  from 9.4 to 14.4 fF a side and D1's capacitance to VSS from 31 to 41 fF, and stage 1 lost
  0.9 dB of gain. Dropped.
- **Poly bars over both ends of the fingers** (built). A poly strip across each end of a group
  joins the finger ends, so that every finger is fed from both ends through the generator's
  contacts. GP to M1's gates fell to 15.9 ohm, 8.2 ohm of it wiring up to the fingers, and NF
  rose by 0.03 dB (4.39 to 4.42 dB, with the channel's track order changed at the same time). The fingers' own poly is then about 2.4 ohm a side, which is what
  the match's 3 ohm stands for.

## Series resistance of the redrawn core at the ports

With the resistances of the built core (commit 413de76) carried at its ports, 8.2 ohm more on
each gate, 2.95 ohm in series with each Ls and 5.5 ohm with each Ld, NF at ss_085C_1v71 is
5.14 dB against the row's 4.5 dB (4.46 dB without them). The gate adds 0.37 dB, the source
0.23 dB, since Ls's own loss is only 2.0 ohm, and the drain 0.06 dB. Each attempt below was run
on the extracted core at ss_085C_1v71 and none reached the row, so the resistances are not
carried yet (signoff/pending, series_resistance):

| attempt | gate, source, drain wiring | NF, without the estimates | NF, with them | outcome |
|---|---|---|---|---|
| as built | 8.2, 2.9, 5.4 ohm | 4.46 dB | 5.14 dB | |
| columns 2.0 um and tracks 1.2 um in place of 1.2 and 0.8 um (built) | 8.2, 2.9, 5.4 against 9.9, 3.5, 7.4 ohm | 4.46 against 4.42 dB | | the wider wiring is kept: 0.04 dB of capacitance against 0.1 dB of resistance |
| gate columns, gate tracks and source and drain columns doubled in metal 4, gate bars 0.8 um | 6.9, 2.8, 4.6 ohm | 4.61 dB | | more capacitance than the resistance is worth |
| a poly contact over every finger end, on a local-interconnect strip | 7.2, 2.9, 5.4 ohm | 4.51 dB | | the strip couples the gate to the drains |
| Ls 0.6 to 1.3 nH, Lg 9.5 to 12 nH, with the estimates | | | 4.60 dB at best (Ls 0.6 nH, Lg 10.5 nH, S11 -7.35 dB) | S11 runs out first; 0.8 nH gives 4.70 dB |
| Cn1 9 fF larger, Ls 0.8 nH, with the estimates | | | 4.58 dB | S11 -6.30 dB, misses its row |
| R1 25% larger, with 10.6 ohm at each gate, 2.9 and 5.4 ohm | | | 4.92 dB against 5.10 dB | more stage-1 gain, which the schematic's P1dB row does not allow |

Layout parasitics set most of the gap. On the schematic core NF at ss_085C_1v71 is 3.57 dB, and
taking single couplings out of the extracted core shows where the extracted core's 0.9 dB more
goes: M1's drain-to-own-gate coupling (9.4 fF a side) 0.37 dB, D1 to VSS (31 fF) 0.17 dB, D1 to
S1 (32 fF, mostly the stripes of M1 itself) 0.10 dB.

## Layout slips found by LVS while drawing

Three shorts turned up while the core was redrawn, each found by LVS before any bench ran:
- The metal-4 straps that join the decoupling plates to the VDD column started at the left
  edge of the core instead of at the column, and tied VDD to both gates and both drains of
  stage 1. They now start at the column.
- The join of the stage-1 source column to its strap was as tall as the column was wide
  (2 um) and ran over the replica's VSS stub. Joins are now 1.2 um tall.
- Metal-4 doubling of a column ran across the gate tracks in the channel between the rows. It
  was dropped with the attempt above.
