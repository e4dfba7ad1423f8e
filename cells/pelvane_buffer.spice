* Pelvane output buffer
.subckt pelvane_buffer D2P D2N OUTP OUTN IB3 PD VDD VSS

* follower supply switch, off with PD high
* High-Vt so that it leaks under 0.1 uA at ff, 85 C; the 80 um plain pfet leaked 2 uA there.
XM5 VDDF PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 nf=60 ad=34.8 as=36 pd=257.4 ps=266 $ 33 mV drop at ff, 85 C, 1.71 V
XCdf VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, follower drains at RF ground

* stage 2 tank capacitors at the follower gates
* Two plates in opposite senses, so that each side carries one bottom plate.
XCxa D2P D2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF each, 106 fF across D2 puts the chain's gain peak at 2.40 GHz at tt
XCxb D2N D2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* source followers
XM3a VDDF D2P OUTP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.38 $ -1.4 to -1.9 dB into 2 kohm || 100 fF
XM3b VDDF D2N OUTN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.38

* sinks
XM4a OUTP B3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 0.85 mA at tt, 0.62 mA at ss cold from 106 uA
XM4b OUTN B3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM4r IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sink finger
XRs IB3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ sink gate filter with XCs
XCs B3 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire and bottom-plate estimates
Cbxa D2N VSS 1.1f
Cbxb D2P VSS 1.1f
Cw_vddf VDDF VSS 10f
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_ib3 IB3 VSS 10f
Cw_b3 B3 VSS 5f
.ends pelvane_buffer
