Pelvane gain and stage gains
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
op
let gm_m1_ms = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_m2_ms = @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_m1_ma = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[id]*1e3
let id_m2_ma = @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[id]*1e3
let id_m3_ma = @m.xdut.xbuffer.xm3a.msky130_fd_pr__nfet_01v8[id]*1e3
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_m2_ms = $&gm_m2_ms"
echo "id_m1_ma = $&id_m1_ma"
echo "id_m2_ma = $&id_m2_ma"
echo "id_m3_ma = $&id_m3_ma"

ac lin 61 2.30e9 2.60e9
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
