* Pelvane core
.subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS

* stage 1 input pair
* 44 x 4 um fingers: Cgs + 2 Cgd near 0.3 pF keeps Lg low enough for its Q 20 loss
XM1a D1P GP S1P VSS sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=44 ad=25.5 as=26.7 pd=188.8 ps=197.3
XM1b D1N GN S1N VSS sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=44 ad=25.5 as=26.7 pd=188.8 ps=197.3

* stage 1 loads, two 200 ohm strips per side for 100 ohm
XR1a1 VDD D1P VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
XR1a2 VDD D1P VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
XR1b1 VDD D1N VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
XR1b2 VDD D1N VSS sky130_fd_pr__res_high_po w=5.73 l=4.0

* stage 1 neutralization, drain to opposite gate, bottom plate on the drain
* Cn1 = 34 fF at tt, 0.8 of the cancelling value from the Cn tool
XCn1a GN D1P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCn1b GP D1N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* bottom-plate estimate, met3 area and fringe of the plate
Cbp1a D1P VSS 1f
Cbp1b D1N VSS 1f

* stage 1 gate bias
* replica is two fingers of M1, so 1:22 of IB1
XM1r IB1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRba IB1 GP VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRbb IB1 GN VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCb1 IB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw_b1 IB1 VSS 10f

* stage 2 pair, gates DC-coupled to D1
* 40 x 4 um so that Cgd2 suits a 4 um Cn2 plate
XM2a D2P D1P S2P VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.4 pd=171.6 ps=180.2
XM2b D2N D1N S2N VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.4 pd=171.6 ps=180.2

* stage 2 degeneration, sets its linear range
XRdeg S2P S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* stage 2 split tails, 1:24 of IB2
XM2ta S2P B2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.9 as=15.1 pd=103 ps=111.5
XM2tb S2N B2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.9 as=15.1 pd=103 ps=111.5
XM2r IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail gate filter keeps mirror noise out of the tails
XRt IB2 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCt B2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* stage 2 neutralization, bottom plate on the drain
XCn2a D1N D2P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCn2b D1P D2N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cbp2a D2P VSS 1f
Cbp2b D2N VSS 1f

* Q spoiling of the LC load, also damps common mode
XRqa VDD D2P VSS sky130_fd_pr__res_high_po w=2.85 l=3.6
XRqb VDD D2N VSS sky130_fd_pr__res_high_po w=2.85 l=3.6

* supply decoupling
XCd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire estimates
Cw_gp GP VSS 5f
Cw_gn GN VSS 5f
Cw_s1p S1P VSS 5f
Cw_s1n S1N VSS 5f
Cw_d1p D1P VSS 10f
Cw_d1n D1N VSS 10f
Cw_s2p S2P VSS 5f
Cw_s2n S2N VSS 5f
Cw_d2p D2P VSS 10f
Cw_d2n D2N VSS 10f
Cw_b2 B2 VSS 5f
Cw_ib2 IB2 VSS 10f
.ends pelvane_core
