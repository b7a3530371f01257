* ==============================================================================
* lna_replica.spice  replica cell and OTA that set the load bias
* ==============================================================================

.subckt lna_replica VBN VBP ENI ENB VDD VSS REP
* REP, the replica's output, is a port only so that the benches probe it by
* one name, XREP_REP, on the schematic and on the extracted core.

* ------------------------------------------------------------------------------
* Replica cell
* ------------------------------------------------------------------------------
* cell 2 scaled by 1/8 in unit fingers, a quarter of one lna_cell: 3 of 2 um
* at VBN, 2 of 7 um at VBP, and four times the cell's shunt
XRN     REP   VBN   VSS   VSS   sg13_lv_nmos w=6u l=0.13u ng=3
XRP     REP   VBP   VDD   VDD   sg13_lv_pmos w=14u l=0.13u ng=2
XRS     VDD   REP   VSS         rppd w=0.5u l=21.1u

* ------------------------------------------------------------------------------
* Mid-rail reference
* ------------------------------------------------------------------------------
* two equal 20 k units, 30 uA at 1.2 V
XRT     VDD   REF   VSS         rppd w=0.5u l=39.1u
XRB     REF   RFT   VSS         rppd w=0.5u l=39.1u
* foot switch, about 40 ohm on, so REF sits 0.05 % of VDD high
XMSW    RFT   ENI   VSS   VSS   sg13_lv_nmos w=16u l=0.13u ng=4
* 1 pF with the 10 k source, 16 MHz
XCR     REF   VSS               cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Five-transistor OTA
* ------------------------------------------------------------------------------
* REP drives the diode side, the non-inverting input, so a high REP raises VBP
* and weakens the loads.
* The pair's inputs sit at VDD/2, 0.54 V at the slow corners, so TAIL has
* little room. The tail is 16 fingers at low current density, about 0.1 V
* of saturation voltage, and the pair is short for a low VGS, so that both
* stay saturated with VBP near its floor (doc/failures.rst notes 37 and 46).
XMIP    DIO   REP   TAIL  VSS   sg13_lv_nmos w=10u l=0.5u ng=2
XMIN    VBP   REF   TAIL  VSS   sg13_lv_nmos w=10u l=0.5u ng=2
* Cell 1's gate divider draws 3 to 5 uA from VBP, and the mirror's VSG
* sits only near VDD - VBP, so REP lies up to 0.8 % of VDD off VDD/2.
XMLD    DIO   DIO   VDD   VDD   sg13_lv_pmos w=16u l=1u ng=4
XMLO    VBP   DIO   VDD   VDD   sg13_lv_pmos w=16u l=1u ng=4

* tail leg: one unit finger from VBN, halved in the PMOS mirror
XMTL    TLP   VBN   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XMLP    TLP   TLP   VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2
XMLQ    TGN   TLP   VDD   VDD   sg13_lv_pmos w=4u l=1u ng=1
XMTD    TGN   TGN   VSS   VSS   sg13_lv_nmos w=64u l=0.5u ng=16
* 50 uA
XMT     TAIL  TGN   VSS   VSS   sg13_lv_nmos w=64u l=0.5u ng=16

* ------------------------------------------------------------------------------
* Start-up tail boost
* ------------------------------------------------------------------------------
* VBP has to slew down from VDD while the cells hang their filters and CPA on
* it, which the 50 uA tail alone does slowly. For about 0.25 us after ENI
* rises XMTB adds four unit fingers from VBN to the tail. EDB is low in
* operation, so the loop and its phase margin see the 50 uA tail alone.
* The boost keeps its own timer and does not take the cells' window from
* lna_pdown. With the boost on, the OTA holds REP high, so the boost must
* end while XMGS and XMAS still hold the gates (doc/failures.rst, note 14).
XMTB    TB1   VBN   VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=4
* 4 um each, 25 mV of the low TAIL at the boost current
XMTS1   TB2   ENI   TB1   VSS   sg13_lv_nmos w=4u l=0.13u ng=2
XMTS2   TAIL  EDB   TB2   VSS   sg13_lv_nmos w=4u l=0.13u ng=2
* 300 k into 1 pF, and EDB falls when ED crosses mid-supply
XRED    ED    ENI   VSS         rppd w=0.5u l=577u
XCED    VDD   ED    VDD   VDD   sg13_lv_pmos w=10u l=10u ng=1
* Window reset, as in lna_pdown: ENB empties ED while disabled.
XMRE    ED    ENB   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
* minimum inverter, it drives two gates only
XMEN    EDB   ED    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP    EDB   ED    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Start-up clamp
* ------------------------------------------------------------------------------
* After enable the replica output falls long before the tail current is up, so
* the OTA alone leaves VBP near VDD while the drivers pull the cell drains to
* ground. This device holds VBP within one PMOS threshold of REP and brings VBP
* near its final value about 100 ns sooner. Locked, VBP - REP stays below 0.1 V
* at every corner, far under the threshold, so it is off. Source on VBP.
XMCL    VSS   REP   VBP   VDD   sg13_lv_pmos w=2u l=0.13u ng=1
* Disabled, the replica is off at both ends and REP would float.  If leakage
* took it low, XMCL would conduct from the lifted VBP to ground, so REP is
* tied to VDD while ENI is low.
XMRU    REP   ENI   VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* VBP decoupling
* ------------------------------------------------------------------------------
* 10 pF puts the crossover at 17 to 41 MHz with the 50 uA tail, 88 degrees
* of phase margin or more, as two 5 pF units. Bottom plates on VDD.
XCP1    VBP   VDD               cap_cmim w=57.7u l=57.7u
XCP2    VBP   VDD               cap_cmim w=57.7u l=57.7u

.ends lna_replica
