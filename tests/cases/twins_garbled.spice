* a capacitor whose value is lost
.subckt pelvane_core GP GN VDD VSS
Cw0 GP VSS 1e-14
Cw1 GN VSS six
.ends pelvane_core
