Pelvane pad capacitance
.include cells/pelvane_match.spice

* supply and ground as AC ground
VDD VDD 0 {vdd}

* each pad at its operating level of 0 V, its gate side driven alike
* GP and GN carry the pad's own signal, so that no current flows in Cb and the pad's
* source feeds only the pad, its diodes and Cb's bottom plate.
VPADP PADP 0 dc 0 ac 1
VPADN PADN 0 dc 0 ac 1
VGP GP 0 dc 0 ac 1
VGN GN 0 dc 0 ac 1
Xmatch PADP PADN GP GN 0 VDD 0 0 pelvane_match

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let cpad_p = -imag(i(VPADP))/(2*pi*2.44e9)*1e15
let cpad_n = -imag(i(VPADN))/(2*pi*2.44e9)*1e15
let cpad = cpad_p
if cpad_n > cpad_p
  let cpad = cpad_n
end
echo "pad_cap_p = $&cpad_p"
echo "pad_cap_n = $&cpad_n"
echo "pad_cap = $&cpad"
.endc
.end
