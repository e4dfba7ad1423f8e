Pelvane stage 2 pair, 4-port S-parameters without Cn
* Port order: gate P, gate N, drain P, drain N. Stage 1 is kept, without Cn1 and with its
* gates grounded for signal, to give the gates their DC level and their real source.
* The device lines are the core's own, and tests/test_benches.py checks that they stay so.
.include cells/pelvane_coils.spice
.include cells/pelvane_bias.spice

* supply and bias
VDD VDD 0 {vdd}
VPD PD 0 0
Xbias PD IB1 IB2 IB3 VDD 0 pelvane_bias
Xcoils 0 0 0 0 S1P S1N D2P D2N VDD 0 pelvane_coils
XM4rd IB3 IB3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1 as the gate source
XM1a D1P GP S1P 0 sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=44 ad=25.5 as=26.7 pd=188.8 ps=197.3
XM1b D1N GN S1N 0 sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=44 ad=25.5 as=26.7 pd=188.8 ps=197.3
XR1a1 VDD D1P 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
XR1a2 VDD D1P 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
XR1b1 VDD D1N 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
XR1b2 VDD D1N 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
XM1r IB1 G1R 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM1f VDD IB1 G1R 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM1s G1R G1R 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRba G1R GP 0 sky130_fd_pr__res_high_po w=0.35 l=40
XRbb G1R GN 0 sky130_fd_pr__res_high_po w=0.35 l=40
XCb1 IB1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
CGP GP 0 1n
CGN GN 0 1n

* pair with tails, degeneration and Q spoiling
XM2a D2P D1P S2P 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.4 pd=171.6 ps=180.2
XM2b D2N D1N S2N 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.4 pd=171.6 ps=180.2
XRdeg S2P S2N 0 sky130_fd_pr__res_high_po w=5.73 l=1.6
XM2ta S2P B2 T2P 0 sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.6 pd=128.7 ps=137.3
XM2tb S2N B2 T2N 0 sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.6 pd=128.7 ps=137.3
XRtsa T2P 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
XRtsb T2N 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.24
XM2r IB2 IB2 T2R 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRtr T2R 0 0 sky130_fd_pr__res_high_po w=1.41 l=24.1
XRt IB2 B2 0 sky130_fd_pr__res_high_po w=0.35 l=10
XCt B2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRqa VDD D2P 0 sky130_fd_pr__res_high_po w=2.85 l=2.2
XRqb VDD D2N 0 sky130_fd_pr__res_high_po w=2.85 l=2.2

* Cn plate of the core alone, for its value at this corner
XCnref CNREF 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4.25
VCnref CNREF 0 0

* ports through bias tees
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
VP3 P3 0 dc 0 ac 0 portnum 3 z0 50
VP4 P4 0 dc 0 ac 0 portnum 4 z0 50
CT1 P1 D1P 1n
CT2 P2 D1N 1n
CT3 P3 D2P 1n
CT4 P4 D2N 1n

.control
set wr_singlescale
set wr_vecnames
op
let cn_plate_ff = @c.xcnref.c1[capacitance]*1e15
echo "cn_plate_ff = $&cn_plate_ff"
sp lin 61 2.14e9 2.74e9
wrdata pair.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
