Pelvane HBM discharge into an RF pin
.include cells/pelvane.spice
.param hbm_v=1000 pin=1 wire=1n
.param rise=2n clamp_v=2.0
.param l_tester={rise*1.5k/2.197}

* HBM network: pin 1 is RFINP and pin 2 is RFINN against the ground pins, pin 3 is RFINP
* against RFINN with the ground pins open. hbm_v sets the polarity.
* A step behind the 100 pF stands for its charge, so that the unpowered amplifier starts
* from its operating point at rest. The tester's series inductance sets the 10 to 90%
* rise of the current into a short, 2.2 L/R, so 1.37 uH gives the standard's fastest edge.
VHBM HBMS 0 pwl(0 0 100p {hbm_v})
CHBM HBMS HBM 100p
LHBM HBM HBMR {l_tester}
RHBM HBMR ZAP 1.5k
RZP ZAP RFINP {pin==2 ? 1e9 : 1m}
RZN ZAP RFINN {pin==2 ? 1m : 1e9}
RGND VSSB 0 {pin==3 ? 1e9 : 1m}
RRET RFINN 0 {pin==3 ? 1m : 1e9}

* package with all three wires at wire; VDD and every other pin open
Xpackage VDDB VSSB VDD VSS VSS1 pelvane_package l_vdd={wire} l_vss={wire} l_vss1={wire}
Xdut RFINP RFINN OUTP OUTN PD VDD VSS VSS1 pelvane
RMP OUTP VSS 2k
CMP OUTP VSS 100f
RMN OUTN VSS 2k
CMN OUTN VSS 100f

* open pins, held only for the operating point
RRFINP RFINP 0 1meg
RRFINN RFINN 0 1meg
RVSSB VSSB 0 1meg
RVDDB VDDB 0 1meg
RPD PD 0 1meg

* rail clamp, standing for the chip's own
* The clamp is the datasheet's requirement and no more: it holds VDD - VSS at clamp_v from
* the first picosecond and at any current, which a real clamp meets only at its peak. It is
* ideal on purpose, so that it is neither weaker nor stronger at any corner.
XCLAMP VDD VSS rail_clamp

* the same clamp alone under the discharge, the check that a chip's clamp must pass
VHBMC HBMCS 0 pwl(0 0 100p {abs(hbm_v)})
CHBMC HBMCS HBMC 100p
LHBMC HBMC HBMCR {l_tester}
RHBMC HBMCR CVDD 1.5k
XCLAMPC CVDD 0 rail_clamp

.subckt rail_clamp VDD VSS
Dclamp VDD HOLD dclamp temp=27 $ 88 mV at 0.65 A, at every corner
VHOLD HOLD VSS {clamp_v - 0.1}
Dbody VSS VDD dbody temp=27 $ the clamp's body diode, for a negative zap
.model dclamp d(is=1e-15 n=0.1 rs=0.01)
.model dbody d(is=1e-12 rs=0.1)
.ends rail_clamp

.control
set num_threads=1
save v(CVDD) v(VDD) v(VSS) v(VSS1) v(VSSB) v(xdut.padp) v(xdut.padn) i(LHBM)
save v(xdut.gp) v(xdut.gn) v(xdut.s1p) v(xdut.s1n) v(xdut.xcore.d1p) v(xdut.xcore.d1n)
tran 1p 25n 0 20p

* peak gate-source and gate-drain voltage of either M1
let vgs = max(abs(v(xdut.gp) - v(xdut.s1p)), abs(v(xdut.gn) - v(xdut.s1n)))
let vgd = max(abs(v(xdut.gp) - v(xdut.xcore.d1p)), abs(v(xdut.gn) - v(xdut.xcore.d1n)))
let vgs_peak = vecmax(vgs)
let vgd_peak = vecmax(vgd)
let gate_peak = max(vgs_peak, vgd_peak)

* rails, the bounce of each ground wire, the tester's current and the clamp alone
let rail_peak = vecmax(abs(v(VDD) - v(VSS)))
let vss_peak = vecmax(abs(v(VSS) - v(VSSB)))
let vss1_peak = vecmax(abs(v(VSS1) - v(VSSB)))
let pad_peak = max(vecmax(abs(v(xdut.padp) - v(VSS))), vecmax(abs(v(xdut.padn) - v(VSS))))
let ipeak = vecmax(abs(i(LHBM)))
let clamp_peak = vecmax(v(CVDD))
echo "esd_gate_v = $&gate_peak"
echo "esd_vgs_v = $&vgs_peak"
echo "esd_vgd_v = $&vgd_peak"
echo "esd_rail_v = $&rail_peak"
echo "esd_vss_bounce_v = $&vss_peak"
echo "esd_vss1_bounce_v = $&vss1_peak"
echo "esd_pad_v = $&pad_peak"
echo "esd_ipeak_a = $&ipeak"
echo "esd_clamp_v = $&clamp_peak"
.endc
.end
