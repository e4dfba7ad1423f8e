Pelvane compression under a held tone, with the bias nets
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
save v(outp) v(outn) v(sp) v(sn) i(VDD) v(xdut.ib1) v(xdut.ib2) v(xdut.xcore.g1r) v(xdut.xcore.b2)

* Hold each power 600 ns, from the small signal through the compression point to -10 dBm,
* where the bias nets move most. Powers and hold are cut so that both corners, one ngspice
* thread each, run at once within 30 minutes.
let index = 0
foreach pin -40 -24 -22 -20 -18 -10
  alterparam pin_dbm = $pin
  reset
  tran 2p 600n 0 5p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  let idd = -i(VDD)
  let ib1 = v(xdut.ib1)
  let ib2 = v(xdut.ib2)
  let g1r = v(xdut.xcore.g1r)
  let b2 = v(xdut.xcore.b2)
  set file = long_{$&index}.txt
  wrdata $file vout vsrc idd ib1 ib2 g1r b2
  let index = index + 1
  destroy
end
.endc
.end
