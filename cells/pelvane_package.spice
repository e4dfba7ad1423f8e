* Pelvane package
.subckt pelvane_package VDDB VSSB VDD VSS VSS1
.param l_vdd=1n l_vss=1n l_vss1=1n r_wire=0.1

* bond wires of the supply, the ground and stage 1's ground
LVDD VDDB VDDW {l_vdd}
RVDD VDDW VDD {r_wire}
LVSS VSSB VSSW {l_vss}
RVSS VSSW VSS {r_wire}
LVSS1 VSSB VSS1W {l_vss1}
RVSS1 VSS1W VSS1 {r_wire}
.ends pelvane_package
