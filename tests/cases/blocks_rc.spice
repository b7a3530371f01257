* blocks_rc.spice  a made-up RC netlist of lna_core for the block deck tests
.subckt lna_core RFG RFOUT EN IBIAS VDD VDDO VSS
X0 d1__label4xt13 RFG__label0xt17 VSS__label39xt318 VSS__label39xt319 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 g2__label5xt4 d1__label4xt61 cap_cmim l=51.6u w=51.6u
X2 g3__label11xt6 d2__label6xt19 cap_cmim l=51.6u w=51.6u
X3 xcell2a_pk__label7xt1 d2__label6xt24 cap_cmim l=18.3u w=18.3u
X4 d3__label12xt21 g4__label16xt7 cap_cmim l=63.2u w=63.2u
X5 g4__label16xt6 xbuf_sg__a_194350_430t1 cap_cmim l=51.6u w=51.6u
X6 gb d4__label17xt29
+ cap_cmim l=63.2u w=63.2u
X7 VSS__label39xt512 g4__label16xt8 d4__label17xt14 VSS__label39xt500 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
Rw0 g2 g2__label5xt4 1.5
Rw1 d1__label4xt13 d1__label4xt61 2.25
Rw2 g4__label16xt6 g4__label16xt7 0.75
Cw0 g2__label5xt4 VSS__label39xt318 1.2e-16
Cw1 d3__label12xt21 VDD 3.4e-16
.ends lna_core
* lna_match
.subckt lna_match RFIN RFG VSS l1_scale=1 l2_scale=1 q_inductor=10
XC1 RFIN N4 cap_cmim w=137.1u l=137.1u
L2      N4    RFG   {1.3n*l2_scale}
.ends lna_match
