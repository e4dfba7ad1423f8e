* a resistor whose value is lost
.subckt garbled GP VSS
R0 GP GP.n1 10
R1 GP.n1 GP.t2 ohms
X0 D GP.t2 S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
