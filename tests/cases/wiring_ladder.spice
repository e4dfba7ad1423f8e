* uniform ladder: a gate strap of four 2 ohm pieces, each tap feeding a finger's 100 ohm poly
.subckt ladder GP S1P VSS
R0 GP GP.n1 2
R1 GP.n1 GP.n2 2
R2 GP.n2 GP.n3 2
R3 GP.n3 GP.n4 2
R4 GP.n1 GP.t1 100
R5 GP.n2 GP.t2 100
R6 GP.n3 GP.t3 100
R7 GP.n4 GP.t4 100
R8 S1P S1P.n1 0.5
R9 S1P.n1 S1P.t1 1
R10 S1P.n1 S1P.t2 1
R11 S1P.n1 S1P.n1 0
X0 D GP.t1 S1P.t1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 S1P.t1 GP.t2 D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 D GP.t3 S1P.t2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 S1P.t2 GP.t4 D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 GP G1R VSS sky130_fd_pr__res_high_po_0p35 l=40
.ends
