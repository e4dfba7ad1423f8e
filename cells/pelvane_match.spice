* Pelvane input match
.subckt pelvane_match PADP PADN GP GN PD VDD VSS VSS1

* pads
Cpada PADP VSS 23f $ 50 by 50 um met5 pad over substrate
Cpadb PADN VSS 23f

* ESD diodes, five fingers of 0.45 by 10 um a side to each rail
* 104.5 um of perimeter each way, at least the 102 um of the kit's minimum-ESD analog pad.
* The kit's ESD variants are placed. The plain pw2nd and pd2nw carry a series resistance
* of 1e-9 ohm um2 over the area, whose internal node stopped every HBM transient.
* The pw2nd fingers are given no perimeter, and Cswa and Cswb carry their sidewall instead.
* The kit's sidewall term (grading 0.0009, built-in 0.2 V) stopped the p1db transient at
* -40 dBm as the pad sat at 0 V. The pd2nw sidewall is well behaved and stays.
XDNa1 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0 $ anode on VSS; carries a negative zap from the ground pins
XDNa2 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNa3 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNa4 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNa5 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb1 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb2 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb3 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb4 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb5 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
Cswa PADP VSS 4.4f $ 104.5 um of pw2nd sidewall at the kit's 42 aF/um of ss_085C_1v71
Cswb PADN VSS 4.4f
XDPa1 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9 $ cathode on VDD; carries a positive zap to the rail clamp
XDPa2 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPa3 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPa4 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPa5 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb1 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb2 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb3 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb4 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb5 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9

* DC block, bottom plate at the pad
XCba GXP PADP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 33 ohm at 2.44 GHz that Lg takes up; 5 pF left no room in the pad budget
XCbb GXN PADN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Cbpa PADP VSS 18f $ bottom-plate estimate, 12.4 aF/um2 and 41 aF/um of met3
Cbpb PADN VSS 18f

* gate clamps, three diodes from each gate to stage 1's ground
* A zap lifts the pad by the rail clamp and a diode over VSS, while the VSS wire bounces and
* M1's sources stay on VSS1; the strings hold M1's gate within 3.6 V of its source.
* Two diodes conducted at the gate's bias at 85 C and cost 0.14 dB of NF.
XDCa1 GXP GCAa sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9 $ 0.2 V each at the gate's bias, nA
XDCa2 GCAa GCBa sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDCa3 GCBa VSS1 sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDCb1 GXN GCAb sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDCb2 GCAb GCBb sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDCb3 GCBb VSS1 sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
Cnw_gcaa GCAa VSS 3f $ n-well of each floating diode to the substrate, estimate
Cnw_gcba GCBa VSS 3f
Cnw_gcab GCAb VSS 3f
Cnw_gcbb GCBb VSS 3f

* stage-1 ground to chip ground
* The 2 pF resonates with the two ground wires near 2.5 GHz, so it does not tie the grounds
* at RF. It stays because, with it, the extracted amplifier's input P1dB at ss_n40C_1v71 rose
* from -21.4 to -19.3 dBm and its common-mode K from 1.35 to 1.98.
XCg VSS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, bottom plate on VSS

* discharge path between the grounds, anti-parallel as in the kit's ground pads
XDG1 VSS VSS1 sky130_fd_pr__diode_pd2nw_05v5_esd area=90 perim=132 $ the kit's gnd2gnd diode; carries VSS's bounce into the VSS1 wire
XDG2 VSS1 VSS sky130_fd_pr__diode_pd2nw_05v5_esd area=90 perim=132

* gate resistance of M1
Rga GXP GP 3 $ estimate, 44 fingers of 4 um contacted at both ends, poly 48 ohm/sq
Rgb GXN GN 3

* gate hold under PD
* The DC blocks leave each gate on 2 pF that only the follower load M1s discharges, through
* Rb and in subthreshold, so M1 drew 2.5 uA 100 us after PD rose. Hold both gates at VSS.
XMGa GP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 fF on the gate; clears 2 pF well within 0.1 us
XMGb GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
Cw_gxp GXP VSS 5f
Cw_gxn GXN VSS 5f
Cw_pd PD VSS 5f
.ends pelvane_match
