* Pelvane input match
.subckt pelvane_match PADP PADN GP GN PD VDD VSS VSS1

* pads
Cpada PADP VSS 32f $ 60 by 60 um met5 pad over substrate
Cpadb PADN VSS 32f

* ESD diodes, four fingers of 0.45 by 10 um a side to each rail
* The kit's ESD variants are placed. The plain pw2nd and pd2nw carry a series resistance
* of 1e-9 ohm um2 over the area, whose internal node stopped every HBM transient.
* The pw2nd fingers are given no perimeter, and Cswa and Cswb carry their sidewall instead.
* The kit's sidewall term (grading 0.0009, built-in 0.2 V) stopped the p1db transient at
* -18 to -12 dBm as the pad swung about 0 V. The pd2nw sidewall is well behaved and stays.
XDNa1 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0 $ anode on VSS; fills the 150 fF pad budget to 141 fF at ss_085C_1v71
XDNa2 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNa3 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNa4 VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb1 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb2 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb3 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
XDNb4 VSS PADN sky130_fd_pr__diode_pw2nd_05v5_esd area=4.5 perim=0
Cswa PADP VSS 3.5f $ 83.6 um of pw2nd sidewall at the kit's 42 aF/um of ss_085C_1v71
Cswb PADN VSS 3.5f
XDPa1 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9 $ cathode on VDD; carries a positive zap to the rail clamp
XDPa2 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPa3 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPa4 PADP VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb1 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb2 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb3 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9
XDPb4 PADN VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=4.5 perim=20.9

* DC block, bottom plate at the pad
XCba GXP PADP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, under 13 ohm at 2.44 GHz
XCbb GXN PADN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cbpa PADP VSS 40f $ bottom-plate estimate, 12.4 aF/um2 and 41 aF/um of met3
Cbpb PADN VSS 40f

* stage-1 ground to chip ground
* The wires of VSS1 and VSS swing apart under the stage-1 current; tying them at RF keeps the
* common-mode K up and lets the gate loop stay linear at -20 dBm.
XCg VSS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, bottom plate on VSS

* gate resistance of M1
Rga GXP GP 3 $ estimate, 44 fingers of 4 um contacted at both ends, poly 48 ohm/sq
Rgb GXN GN 3

* gate hold under PD
* The DC blocks leave each gate on 5 pF that only the follower load M1s discharges, through
* Rb and in subthreshold, so M1 drew 2.5 uA 100 us after PD rose. Hold both gates at VSS.
XMGa GP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 fF on the gate; clears 5 pF in 0.1 us
XMGb GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
Cw_gxp GXP VSS 5f
Cw_gxn GXN VSS 5f
Cw_pd PD VSS 5f
.ends pelvane_match
