Pelvane gain from 1 to 4 GHz
.include cells/pelvane.spice

* supply on the board, through the package; power-down off
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

* 100-ohm differential source
VSP SP 0 dc 0 ac 0.5
VSN SN 0 dc 0 ac -0.5
RSP SP RFINP 50
RSN SN RFINN 50

* amplifier and mixer-input model, on the chip's ground
Xdut RFINP RFINN OUTP OUTN PD VDD VSS VSS1 pelvane
RMP OUTP VSS 2k
CMP OUTP VSS 100f
RMN OUTN VSS 2k
CMN OUTN VSS 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
ac lin 6001 1e9 4e9
let gain = (v(outp) - v(outn))/0.5
wrdata ac_wide.txt gain
.endc
.end
