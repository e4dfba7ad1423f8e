Pelvane compression curve, 1 dB steps
.include cells/pelvane.spice
.param pin_dbm=-40
.param vpeak={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

* supply on the board, through the package; power-down off
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

* 100-ohm differential source
VSP SP 0 dc 0 sin(0 {vpeak/2} 2.44e9)
VSN SN 0 dc 0 sin(0 {-vpeak/2} 2.44e9)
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
save v(outp) v(outn) v(sp) v(sn) i(VDD) v(VDDB)

* step the available power from -40 to -6 dBm, a 10 ns record at each as in the p1db bench
let index = 0
let pin = -40
while pin < -5.5
  alterparam pin_dbm = $&pin
  reset
  tran 2p 10n 0 5p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  let psupply = -v(VDDB)*i(VDD)
  set file = p1db_{$&index}.txt
  wrdata $file vout vsrc psupply
  let index = index + 1
  let pin = pin + 1
  destroy
end
.endc
.end
