* a finger fed from both ends through two poly bars, as Magic writes it with extresist on
.subckt both GP VSS
R0 GP GP.n1 10
R1 GP.n1 GP.n2 4
R2 GP.n1 GP.n3 4
R3 GP.n2 GP.t4 100
R4 GP.t4 GP.n3 100
X0 D GP.t4 S VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
C0 GP VSS 1.5f
.ends
