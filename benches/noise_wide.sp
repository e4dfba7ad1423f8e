Pelvane noise figure from 1 to 4 GHz
.include cells/pelvane.spice

* supply on the board, through the package; power-down off
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

* 100-ohm differential source, noiseless here
* The post adds the source's noise at 290 K, as in the noise bench.
VS SP SN dc 0 ac 1
RSP SP RFINP 50 noisy=0
RSN SN RFINN 50 noisy=0
RREF SN 0 1g noisy=0

* amplifier and mixer-input model, on the chip's ground; the mixer's own noise is not the amplifier's
Xdut RFINP RFINN OUTP OUTN PD VDD VSS VSS1 pelvane
RMP OUTP VSS 2k noisy=0
CMP OUTP VSS 100f
RMN OUTN VSS 2k noisy=0
CMN OUTN VSS 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) VS lin 6001 1e9 4e9
setplot noise1
wrdata noise_wide.txt inoise_spectrum
.endc
.end
