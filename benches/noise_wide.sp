Pelvane noise figure from 1 to 4 GHz
.include cells/pelvane.spice

* supply, power-down off
VDD VDD 0 {vdd}
VPD PD 0 0

* 100-ohm differential source, noiseless here
* The post adds the source's noise at 290 K, as in the noise bench.
VS SP SN dc 0 ac 1
RSP SP RFINP 50 noisy=0
RSN SN RFINN 50 noisy=0
RREF SN 0 1g noisy=0

* amplifier and mixer-input model; the mixer's own noise is not the amplifier's
Xdut RFINP RFINN OUTP OUTN PD VDD 0 pelvane
RMP OUTP 0 2k noisy=0
CMP OUTP 0 100f
RMN OUTN 0 2k noisy=0
CMN OUTN 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) VS lin 601 1e9 4e9
setplot noise1
wrdata noise_wide.txt inoise_spectrum
.endc
.end
