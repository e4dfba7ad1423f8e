* Pelvane top
.subckt pelvane RFINP RFINN OUTP OUTN PD VDD VSS VSS1
Xcoils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1 pelvane_coils
Xmatch PADP PADN GP GN PD VDD VSS VSS1 pelvane_match
Xcore GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS pelvane_core
Xbuffer D2P D2N OUTP OUTN IB3 PD VDD VSS pelvane_buffer
Xbias PD IB1 IB2 IB3 VDD VSS pelvane_bias
.ends pelvane
