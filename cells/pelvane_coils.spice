* Pelvane off-core coils
.subckt pelvane_coils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS
.param w0={6.283185307*2.44e9} q_gate=20 q_coil=12
.param lg=10n ls=1.5n ld=20n

* gate coils, bond wire and trace
Lga RFINP LGXP {lg}
Rlga LGXP PADP {w0*lg/q_gate}
Lgb RFINN LGXN {lg}
Rlgb LGXN PADN {w0*lg/q_gate}

* degeneration coils
Lsa S1P LSXP {ls}
Rlsa LSXP VSS {w0*ls/q_coil}
Lsb S1N LSXN {ls}
Rlsb LSXN VSS {w0*ls/q_coil}

* stage 2 load coils
Lda D2P LDXP {ld}
Rlda LDXP VDD {w0*ld/q_coil}
Ldb D2N LDXN {ld}
Rldb LDXN VDD {w0*ld/q_coil}
.ends pelvane_coils
