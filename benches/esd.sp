Pelvane HBM discharge into RFINP
.include cells/pelvane.spice
.param hbm_v=1000
.param rise=2n
.param l_tester={rise*1.5k/2.197}

* HBM network, RFINP against the ground pins
* A step behind the 100 pF stands for its charge, so that the unpowered amplifier starts
* from its operating point at rest. The tester's series inductance sets the 10 to 90%
* rise of the current into a short, 2.2 L/R, so 1.37 uH gives the standard's fastest edge.
VHBM HBMS 0 pwl(0 0 100p {hbm_v})
CHBM HBMS HBM 100p
LHBM HBM HBMR {l_tester}
RHBM HBMR RFINP 1.5k

* ground pins on the board through the package; VDD and every other pin left open
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
Xdut RFINP RFINN OUTP OUTN PD VDD VSS VSS1 pelvane
RMP OUTP VSS 2k
CMP OUTP VSS 100f
RMN OUTN VSS 2k
CMN OUTN VSS 100f

* open pins, held only for the operating point
RRFINN RFINN 0 1meg
RVDDB VDDB 0 1meg
RPD PD 0 1meg

* rail clamp, standing for the chip's own
* An RC trigger of 0.9 us holds the clamp on through the 150 ns decay of the HBM pulse.
XRT VDD TRIG VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ 250 kohm with XCT1 and XCT2
XCT1 TRIG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT2 TRIG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMIP CG TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2 $ charges the clamp's 6 pF gate within a nanosecond; at 0.15 um the kit's pfet stopped the transient as the clamp turned on
XMIP2 CG TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMIN CG TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.04 pd=21.5 ps=22.4 $ holds the clamp off once powered
* clamp transistor, 4000 um in twenty units
XMC1 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2 $ 0.3 ohm on at 2 V of gate drive
XMC2 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC3 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC4 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC5 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC6 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC7 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC8 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC9 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC10 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC11 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC12 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC13 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC14 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC15 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC16 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC17 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC18 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC19 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2
XMC20 VDD CG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=214.5 ps=224.2

.control
set num_threads=1
save v(VDD) v(xdut.gp) v(xdut.s1p) v(xdut.xcore.d1p) v(xdut.padp) i(LHBM)
tran 1p 25n 0 20p
let vgs = abs(v(xdut.gp) - v(xdut.s1p))
let vgd = abs(v(xdut.gp) - v(xdut.xcore.d1p))
let vgs_peak = vecmax(vgs)
let vgd_peak = vecmax(vgd)
let gate_peak = vgs_peak
if vgd_peak > vgs_peak
  let gate_peak = vgd_peak
end
let pad_peak = vecmax(v(xdut.padp))
let vdd_peak = vecmax(v(VDD))
let ipeak = vecmax(abs(i(LHBM)))
echo "esd_gate_v = $&gate_peak"
echo "esd_vgs_v = $&vgs_peak"
echo "esd_vgd_v = $&vgd_peak"
echo "esd_pad_v = $&pad_peak"
echo "esd_vdd_v = $&vdd_peak"
echo "esd_ipeak_a = $&ipeak"
.endc
.end
