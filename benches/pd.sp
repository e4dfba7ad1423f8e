Pelvane supply current in power-down
.include cells/pelvane.spice

* supply up on the board, through the package, then power-down asserted
* The current is taken 100 us after PD rises and over the last 50 us of a millisecond,
* so that a node left to discharge slowly shows as the difference. It alternates between
* steps of the 2 us limit, so the first reading too is an average, from 95 to 105 us.
VDD VDDB 0 {vdd}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS pwl(0 0 2u 0 2.1u {vdd} 1m {vdd})

* 100-ohm differential source, no signal
RSP RFINP 0 50
RSN RFINN 0 50

* amplifier and mixer-input model, on the chip's ground
Xdut RFINP RFINN OUTP OUTN PD VDD VSS VSS1 pelvane
RMP OUTP VSS 2k
CMP OUTP VSS 100f
RMN OUTN VSS 2k
CMN OUTN VSS 100f

.control
set num_threads=1
save i(VDD) v(outp) v(outn)
tran 10n 1m 0 2u
meas tran supply_on avg i(VDD) from=1.5u to=2u
meas tran supply_100us avg i(VDD) from=97.1u to=107.1u
meas tran supply_off avg i(VDD) from=0.95m to=1m
meas tran out_off max v(outp) from=0.95m to=1m
let idd_on_ma = -supply_on*1e3
let idd_pd_ua = -supply_off*1e6
echo "idd_on_ma = $&idd_on_ma"
let idd_pd_100us_ua = -supply_100us*1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_pd_100us_ua = $&idd_pd_100us_ua"
let vout_pd_mv = out_off*1e3
echo "vout_pd_mv = $&vout_pd_mv"
.endc
.end
