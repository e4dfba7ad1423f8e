* series chain from a port to two gates, as Magic writes it with extresist on
.subckt chain GP VSS
R0 GP GP.n1 10
R1 GP.n1 GP.n2 20
R2 GP.n2 GP.t3 30
X0 D GP.n2 S VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 S GP.t3 D VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
C0 GP VSS 1.5f
C1 GP.n2 VSS 0.25f **FLOATING
.ends
