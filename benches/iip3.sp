Pelvane input third-order intercept, two tones
.include cells/pelvane.spice
.param pin_dbm=-40
.param vtone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

* supply on the board, through the package; power-down off
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

* 100-ohm differential source, two tones of equal available power in series per side
* pin_dbm is the available power of one tone, the usual convention for IIP3.
VSP1 SP1 0 dc 0 sin(0 {vtone/2} 2.44e9)
VSP2 SP SP1 dc 0 sin(0 {vtone/2} 2.45e9)
VSN1 SN1 0 dc 0 sin(0 {-vtone/2} 2.44e9)
VSN2 SN SN1 dc 0 sin(0 {-vtone/2} 2.45e9)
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
save v(outp) v(outn) v(sp) v(sn)

* two powers a tone, each with 20 ns to settle and one 100 ns period of the beat
* Both lie on the slopes of 1 and 3: at tt the products rise 3.0 dB a dB from -46 dBm,
* and a reltol ten times tighter moved them by less than 0.1 dB. The record starts 1 ns
* early because the first saved point falls just after the start time.
let index = 0
foreach pin -40 -34
  alterparam pin_dbm = $pin
  reset
  tran 2p 120n 19n 5p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  set file = iip3_{$&index}.txt
  wrdata $file vout vsrc
  let index = index + 1
  destroy
end
.endc
.end
