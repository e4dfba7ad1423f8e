* two twins of an extracted core, names in both cases
.subckt pelvane_core GP GN VDD VSS
X0 gn d1p sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4
X1 GP d1n sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4
X2 d1p GP S1P VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
Cw0 GP VSS 1e-14
Cw1 GN VSS 1.2e-14
Cw2 d1p VSS 8e-15
Cw3 d1n VSS 6e-15
Cw4 GN GP 1e-15
Cw5 GP d1n 2e-15
Cw6 gn d1p 3e-15
Cw7 d1n d1p 4e-15
Cw8 d1p VDD 1e-15
Cw9 GP d1p 5e-15
Cw10 GP d1n 0.5e-15
Cw11 d1n b2 0.25f
.ends pelvane_core
