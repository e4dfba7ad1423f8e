Pelvane gain and stage gains
.include cells/pelvane.spice
.options savecurrents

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

* probe currents for the device figures, zero but in the steps below
IPGP 0 xdut.gp 0
IPS1P 0 xdut.s1p 0
IPD1P 0 xdut.xcore.d1p 0
IPS2P 0 xdut.xcore.s2p 0
IPD2P 0 xdut.d2p 0

.control
set num_threads=1
set filetype=ascii

* operating point and steps of about 1 mV at each terminal of M1 and M2
* The post finds the devices by their nets, since an extracted core renumbers them.
option reltol=1e-7
op
write op.raw
setplot const
let ipgp = 25n
let ips1p = 10u
let ipd1p = 7u
let ips2p = 20u
let ipd2p = 40u
foreach probe ipgp ips1p ipd1p ips2p ipd2p
  foreach sign 1 -1
    let step = const.{$probe}*$sign
    alter $probe dc = $&step
    op
    write step_{$probe}_{$sign}.raw
  end
  alter $probe dc = 0
end
setplot op1
option reltol=1e-3

ac lin 601 2.30e9 2.60e9
let vin = 0.5
let vd1 = v(xdut.xcore.d1p) - v(xdut.xcore.d1n)
let vd2 = v(xdut.d2p) - v(xdut.d2n)
let vout = v(outp) - v(outn)
let gain = db(vout/vin)
meas ac gain_min_db min gain from=2.400e9 to=2.4835e9
meas ac gain_max_db max gain from=2.400e9 to=2.4835e9
meas ac gain_db find gain at=2.44e9
let g1 = db(vd1/vin)
let g2 = db(vd2/vd1)
let g3 = db(vout/vd2)
meas ac gain_stage1_db find g1 at=2.44e9
meas ac gain_stage2_db find g2 at=2.44e9
meas ac gain_buffer_db find g3 at=2.44e9
.endc
.end
