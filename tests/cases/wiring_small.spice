* wiring_small.spice  a made-up RC netlist of lna_core for the wiring tests
.subckt lna_core RFG RFOUT EN IBIAS VDD VDDO VSS
X1 D1__p1 RFG__p1 VSS__s1 VSS__s1 sg13_lv_nmos w=2u l=0.13u rfmode=1
X2 VSS__s2 RFG__p2 D1__p2 VSS__s2 sg13_lv_nmos w=2u l=0.13u rfmode=1
X3 G2__p1 D1__p3 cap_cmim w=51.6u l=51.6u
R1 VSS VSS__n1 1.0
R2 VSS__n1 VSS__s1 2.0
R3 VSS__n1 VSS__s2 2.0
R4 RFG RFG__p1 4.0
R5 RFG RFG__p2 4.0
R6 D1__p3 D1__p1 3.0
R7 D1__p3 D1__p2 6.0
C1 VSS__n1 0 1f
.ends lna_core
