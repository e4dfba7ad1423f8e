Pelvane input 1 dB compression point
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

* terminals of the stage-2 tails, the followers and the sinks, for their headroom at -22 dBm
set nodes = ( v(xdut.xcore.s2p) v(xdut.xcore.s2n) v(xdut.xcore.b2) )
set nodes = ( $nodes v(xdut.xcore.t2p) v(xdut.xcore.t2n) v(vss) )
set nodes = ( $nodes v(xdut.d2p) v(xdut.d2n) v(outp) v(outn) v(xdut.xbuffer.vddf) )
set nodes = ( $nodes v(xdut.xbuffer.b3) )
save $nodes

* step the available power, a whole-cycle record at each
let index = 0
foreach pin -40 -30 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8
  alterparam pin_dbm = $pin
  reset
  tran 2p 10n 0 5p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  let psupply = -v(VDDB)*i(VDD)
  set file = p1db_{$&index}.txt
  wrdata $file vout vsrc psupply
  if $pin = -22
    wrdata headroom.txt vsrc $nodes
  end
  let index = index + 1
  destroy
end
.endc
.end
