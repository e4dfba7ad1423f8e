Pelvane stage 1 pair, 4-port S-parameters without Cn
* Port order: gate P, gate N, drain P, drain N. The device lines are the core's own,
* and tests/test_benches.py checks that they stay so.
.include cells/pelvane_coils.spice
.include cells/pelvane_bias.spice

* supply and bias
VDD VDD 0 {vdd}
VPD PD 0 0
Xbias PD IB1 IB2 IB3 VDD 0 pelvane_bias
Xcoils 0 0 0 0 S1P S1N VDD VDD VDD 0 pelvane_coils
XM2rd IB2 IB2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4rd IB3 IB3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair with loads and gate bias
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

* Cn plate of the core alone, for its value at this corner
XCnref CNREF 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
VCnref CNREF 0 0

* ports through bias tees
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
VP3 P3 0 dc 0 ac 0 portnum 3 z0 50
VP4 P4 0 dc 0 ac 0 portnum 4 z0 50
CT1 P1 GP 1n
CT2 P2 GN 1n
CT3 P3 D1P 1n
CT4 P4 D1N 1n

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
