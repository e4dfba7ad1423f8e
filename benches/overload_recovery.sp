Pelvane recovery after a strong tone
.include cells/pelvane.spice
.param pin_dbm=-10 tone=1u
.param vpeak={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

* supply on the board, through the package; power-down off
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

* 100-ohm differential source
* The second source of each side starts a tone of opposite sign at the end of the first
* microsecond. A microsecond holds 2440 whole cycles, so the two cancel from then on.
VSP SP SPX dc 0 sin(0 {vpeak/2} 2.44e9)
VSPE SPX 0 dc 0 sin(0 {-vpeak/2} 2.44e9 {tone})
VSN SN SNX dc 0 sin(0 {-vpeak/2} 2.44e9)
VSNE SNX 0 dc 0 sin(0 {vpeak/2} 2.44e9 {tone})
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
save v(sp) v(sn) i(VDD) v(xdut.gp) v(xdut.gn) v(xdut.ib1) v(xdut.ib2) v(xdut.xcore.g1r) v(xdut.xcore.b2)

* a tone of each power from rest, then a microsecond without it
* Let the error control set the step under a tight trtol, in place of a 5 ps ceiling, so that
* it stays near 10 ps in the tone and grows to 100 ps after it. In a trial of a 100 ns tone at
* tt_027C_1v80 this took a quarter of the points, and 100 ns after the tone the bias nets lay
* within 0.1 mV of a run with the 5 ps ceiling.
let index = 0
foreach pin -10 0
  alterparam pin_dbm = $pin
  reset
  option trtol=1
  tran 2p 2u 0 100p
  let vsrc = v(sp) - v(sn)
  let idd = -i(VDD)
  let gp = v(xdut.gp)
  let gn = v(xdut.gn)
  let ib1 = v(xdut.ib1)
  let ib2 = v(xdut.ib2)
  let g1r = v(xdut.xcore.g1r)
  let b2 = v(xdut.xcore.b2)
  set file = recovery_{$&index}.txt
  wrdata $file vsrc idd gp gn ib1 ib2 g1r b2
  let index = index + 1
  destroy
end
.endc
.end
