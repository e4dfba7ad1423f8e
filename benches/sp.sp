Pelvane mixed-mode S-parameters
.include cells/pelvane.spice

* supply on the board, through the package; power-down off
* A row's at sets wire, all three bond wires together.
.param wire=1n
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package l_vdd={wire} l_vss={wire} l_vss1={wire}
VPD PD VSS 0

* amplifier and mixer-input model, on the chip's ground
Xdut RFINP RFINN OUTP OUTN PD VDD VSS VSS1 pelvane
RMP OUTP VSS 2k
CMP OUTP VSS 100f
RMN OUTN VSS 2k
CMN OUTN VSS 100f

* 50-ohm ports through bias tees; the input tees hold RFINP/N at 0 V
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
VP3 P3 0 dc 0 ac 0 portnum 3 z0 50
VP4 P4 0 dc 0 ac 0 portnum 4 z0 50
CT1 P1 RFINP 1n
CT2 P2 RFINN 1n
CT3 P3 OUTP 1n
CT4 P4 OUTN 1n
LT1 RFINP 0 10u
LT2 RFINN 0 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 21 2.400e9 2.4835e9
wrdata sp_band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 40 0.1e9 10e9
wrdata sp_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
* Sweep above 10 GHz on its own, in steps of 0.5 GHz: a decade sweep on to 20 GHz
* would move its points off 10 GHz or stop short of 20 GHz.
sp lin 21 10e9 20e9
wrdata sp_high.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
