Pelvane start-up from the zero state
.include cells/pelvane.spice

* supply ramp from 0 V on the board, through the package; power-down off
VDD VDDB 0 pwl(0 0 10u {vdd} 20u {vdd})
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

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
save v(outp) v(outn) v(vss) i(VDD)

* all nodes at zero, no operating point
tran 10n 20u 0 20n uic

* The followers conduct through Ld whether or not the bias loop runs, so their
* load current is taken out: the figure is what the bias loop switches on.
let iload = (v(outp) + v(outn) - 2*v(vss))/2k
let icore = -i(VDD) - iload
meas tran supply_avg avg i(VDD) from=19u to=20u
meas tran load_avg avg iload from=19u to=20u
meas tran core_avg avg icore from=19u to=20u
let idd_total_ma = -supply_avg*1e3
let iload_ma = load_avg*1e3
let idd_ma = core_avg*1e3
echo "idd_total_ma = $&idd_total_ma"
echo "iload_ma = $&iload_ma"
echo "idd_ma = $&idd_ma"
meas tran t_on when icore=1m rise=1
.endc
.end
