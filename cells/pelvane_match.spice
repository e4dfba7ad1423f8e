* Pelvane input match
.subckt pelvane_match PADP PADN GP GN VSS

* pad and ESD estimate
Cpada PADP VSS 150f
Cpadb PADN VSS 150f

* DC block, 5 pF, bottom plate at the pad
XCba GXP PADP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbb GXN PADN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bottom-plate estimate, met3 area and fringe of the plate
Cbpa PADP VSS 40f
Cbpb PADN VSS 40f

* gate resistance of M1, 44 fingers of 4 um contacted at both ends, poly 48 ohm/sq
Rga GXP GP 3
Rgb GXN GN 3

* wire estimates
Cw_gxp GXP VSS 5f
Cw_gxn GXN VSS 5f
.ends pelvane_match
