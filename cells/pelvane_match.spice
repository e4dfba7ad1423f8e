* Pelvane input match
.subckt pelvane_match PADP PADN GP GN VSS VSS1

* pad and ESD estimate
Cpada PADP VSS 150f
Cpadb PADN VSS 150f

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

* wire estimates
Cw_gxp GXP VSS 5f
Cw_gxn GXN VSS 5f
.ends pelvane_match
