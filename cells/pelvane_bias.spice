* Pelvane bias
.subckt pelvane_bias PD IB1 IB2 IB3 VDD VSS

* beta multiplier
XMN1 drain1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one M1 finger at M1's current density
XMN2A drain2 nbias rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units
XMN2B drain2 nbias rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C drain2 nbias rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D drain2 nbias rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBM rtop VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.3 $ Rbm, 2.42 kohm at tt, sets 26 uA

* Hold both drains at 0.24 to 0.29 V with cascodes. Without them the drain of MN2 follows
* VDD, and at L = 0.15 um its DIBL moves the current 9% per 100 mV of supply. Rc lifts the
* cascode gates above nbias. With the cascodes' gates on nbias, the drains sat at 0.15 to
* 0.16 V and MN2 only 15 to 63 mV over Vdsat.
XRC ncas nbias VSS sky130_fd_pr__res_high_po w=1.41 l=22.5 $ 5.5 kohm, 0.11 to 0.17 V; drops I times 2.3 Rbm, so it tracks Vdsat
XMC1 nbias ncas drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vgs; less Rc's drop, still 300 mV over Vdsat
XMC2 pbias ncas drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMC1
XMP1 ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.8 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ 0.2 uA/um, so that the IB1 output keeps 150 mV over Vdsat at ss cold
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.8 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
XCC pbias VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, holds pbias to VDD through supply steps
Cbp_cc VDD VSS 15f $ bottom plate of XCC

* output mirrors, two units each; IB1 is 6% up for M1's current
XMO1A IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=0.8 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9
XMO1B IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=0.8 nf=8 ad=19.72 as=24.65 pd=138.32 ps=172.9
XMO2A IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=104 l=0.8 nf=8 ad=15.08 as=18.85 pd=106.32 ps=132.90 $ 43 uA: tails at 1.23 mA give stage 2 the linear range for the input P1dB row on the schematic core at ss cold
XMO2B IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=104 l=0.8 nf=8 ad=15.08 as=18.85 pd=106.32 ps=132.90
XMO3A IB3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=250 l=0.8 nf=8 ad=36.25 as=45.31 pd=252.32 ps=315.40 $ 98 uA, sinks at 1.37 times the load's peak current at -22 dBm, ss cold
XMO3B IB3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=250 l=0.8 nf=8 ad=36.25 as=45.31 pd=252.32 ps=315.40

* start-up
XMSU pullup PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the pull-up under PD
XMSW start nbias pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, near cut-off once nbias is up
XMSN start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks ten times what XMSW gives, once on
XMSI pbias start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick of 8 to 17 uA on pbias

* power-down
XMIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU pbias pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges about 2 pF on pbias in a few ns
XMND nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD start PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output holds under PD
* The stage-1 replica drain is a high-impedance node, so leakage of the off mirror would
* lift it and turn M1 on through the follower. IB2 and IB3 are left to diodes in
* subthreshold, which held the tails' and sinks' gates 0.16 to 0.41 V up 100 us after PD.
* Hold all three at VSS.
XMIB1 IB1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIB2 IB2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIB3 IB3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cw_pd PD VSS 5f
Cw_ib1 IB1 VSS 10f
Cw_ib2 IB2 VSS 10f
Cw_ib3 IB3 VSS 10f
Cw_vdd VDD VSS 20f
Cw_nbias nbias VSS 5f
Cw_ncas ncas VSS 3f
Cw_pbias pbias VSS 15f
Cw_rtop rtop VSS 3f
Cw_drain1 drain1 VSS 2f
Cw_drain2 drain2 VSS 3f
Cw_start start VSS 2f
Cw_pullup pullup VSS 1f
Cw_pdb pdb VSS 2f
.ends pelvane_bias
