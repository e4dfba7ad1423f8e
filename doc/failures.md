# Design failures

Each entry is a failure met while the first circuit was brought up, with its cause and the fix.
Figures are from schematic runs with `signoff sim` at the corner named.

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
