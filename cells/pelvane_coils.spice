* Pelvane off-core coils
.subckt pelvane_coils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1
.param w0={6.283185307*2.44e9} q_gate=20 q_coil=12
.param lg=11n ls=1.6n ld=9n

* gate coils, bond wire and trace
Lga RFINP LGXP {lg} $ tunes the gate loop, the pad with its ESD diodes and the 2 pF DC block to 2.44 GHz; NF is flat from 10.5 to 11.1 nH
Rlga LGXP PADP {w0*lg/q_gate}
Lgb RFINN LGXN {lg}
Rlgb LGXN PADN {w0*lg/q_gate}

* degeneration coils, to stage 1's own ground pin
* With the sources on the chip's VSS, the VSS bond wire sat in stage 1's common-mode
* degeneration and common-mode K fell below 1 with 2 nH in it.
Lsa S1P LSXP {ls} $ input real part; more costs gain and noise
Rlsa LSXP VSS1 {w0*ls/q_coil}
Lsb S1N LSXN {ls}
Rlsb LSXN VSS1 {w0*ls/q_coil}

* stage 2 load coils
Lda D2P LDXP {ld} $ resonates near 2.5 GHz with the tank capacitors, loaded Q near 2 with Rq
Rlda LDXP VDD {w0*ld/q_coil}
Ldb D2N LDXN {ld}
Rldb LDXN VDD {w0*ld/q_coil}
.ends pelvane_coils
