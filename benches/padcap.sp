Pelvane pad capacitance
.include cells/pelvane_match.spice

* supply and ground as AC ground
VDD VDD 0 {vdd}

* each pad at 0 V and each gate at its bias, both plates of Cb driven alike
* With no signal across Cb, the two sources together feed every shunt capacitance on
* either plate: the pad, its diodes, Cb's bottom plate and the gate clamp.
VPADP PADP 0 dc 0 ac 1
VPADN PADN 0 dc 0 ac 1
VGP GP 0 dc 0.7 ac 1
VGN GN 0 dc 0.7 ac 1
Xmatch PADP PADN GP GN 0 VDD 0 0 pelvane_match

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let cpad_p = -imag(i(VPADP) + i(VGP))/(2*pi*2.44e9)*1e15
let cpad_n = -imag(i(VPADN) + i(VGN))/(2*pi*2.44e9)*1e15
let cpad = cpad_p
if cpad_n > cpad_p
  let cpad = cpad_n
end
echo "pad_cap_p = $&cpad_p"
echo "pad_cap_n = $&cpad_n"
echo "pad_cap = $&cpad"
.endc
.end
