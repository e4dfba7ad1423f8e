Pelvane gain from 1 to 4 GHz
.include cells/pelvane.spice

* supply, power-down off
VDD VDD 0 {vdd}
VPD PD 0 0

* 100-ohm differential source
VSP SP 0 dc 0 ac 0.5
VSN SN 0 dc 0 ac -0.5
RSP SP RFINP 50
RSN SN RFINN 50

* amplifier and mixer-input model
Xdut RFINP RFINN OUTP OUTN PD VDD 0 pelvane
RMP OUTP 0 2k
CMP OUTP 0 100f
RMN OUTN 0 2k
CMN OUTN 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
ac lin 601 1e9 4e9
let gain = (v(outp) - v(outn))/0.5
wrdata ac_wide.txt gain
.endc
.end
