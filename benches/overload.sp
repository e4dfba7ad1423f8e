Pelvane terminal voltages under a strong tone
.include cells/pelvane.spice
.param pin_dbm=-10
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

* Save every net that a transistor touches. The post finds the transistors by their nets
* and fails on one whose net is not saved here.
set nodes = ( v(vdd) v(vss) v(pd) v(outp) v(outn) )
set nodes = ( $nodes v(xdut.gp) v(xdut.gn) v(xdut.s1p) v(xdut.s1n) v(xdut.d2p) v(xdut.d2n) )
set nodes = ( $nodes v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) )
set nodes = ( $nodes v(xdut.xcore.d1p) v(xdut.xcore.d1n) v(xdut.xcore.g1r) )
set nodes = ( $nodes v(xdut.xcore.s2p) v(xdut.xcore.s2n) v(xdut.xcore.b2) )
set nodes = ( $nodes v(xdut.xcore.t2p) v(xdut.xcore.t2n) v(xdut.xcore.t2r) )
set nodes = ( $nodes v(xdut.xbuffer.vddf) v(xdut.xbuffer.b3) )
set nodes = ( $nodes v(xdut.xbias.nbias) v(xdut.xbias.pbias) v(xdut.xbias.drain1) )
set nodes = ( $nodes v(xdut.xbias.drain2) v(xdut.xbias.rtop) v(xdut.xbias.start) )
set nodes = ( $nodes v(xdut.xbias.pullup) v(xdut.xbias.pdb) v(xdut.xbias.ncas) )
save v(sp) v(sn) $nodes

* hold each tone 100 ns from rest
let index = 0
foreach pin -10 0
  alterparam pin_dbm = $pin
  reset
  tran 2p 100n 0 5p
  let vsrc = v(sp) - v(sn)
  set file = overload_{$&index}.txt
  wrdata $file vsrc $nodes
  let index = index + 1
  destroy
end
.endc
.end
