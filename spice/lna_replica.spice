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
* at VBN, 2 of 6 um at VBP
XRN     REP   VBN   VSS   VSS   sg13_lv_nmos w=6u l=0.13u ng=3
XRP     REP   VBP   VDD   VDD   sg13_lv_pmos w=12u l=0.13u ng=2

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
* Pair at W/L = 10 and 50 uA a side: VGS 0.37 to 0.43 V with its body effect,
* which holds TAIL low enough for VBP to reach 0.30 V at ss_cold.
XMIP    DIO   REP   TAIL  VSS   sg13_lv_nmos w=20u l=2u ng=4
XMIN    VBP   REF   TAIL  VSS   sg13_lv_nmos w=20u l=2u ng=4
* Mirror VSG of 0.65 to 0.71 V is close to VDD - VBP (0.63 to 0.77 V), so REP
* sits within 3 mV of REF at every corner. At 1 um the DIO pole stays well above
* the crossover, where 2 um cost 7 degrees of phase margin.
XMLD    DIO   DIO   VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2
XMLO    VBP   DIO   VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2
* one unit finger from VBN, 100 uA
XMT     TAIL  VBN   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Start-up tail boost
* ------------------------------------------------------------------------------
* VBP has to slew down from VDD while the cells hang their filters and CPA on
* it, and with one tail finger the replica and the drains stay collapsed for
* 0.2 us at ss_cold. For about 0.25 us after ENI rises XMTB adds four tail
* fingers. TAIL sits near 60 mV during the slew, so they nearly quadruple the
* slew current rather than multiply it by five. EDB is low in operation, so
* the loop and its phase margin see the single finger.
* The boost keeps its own timer and does not take the cells' window from
* lna_pdown. With five tail fingers the OTA holds REP high, so the boost must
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
* 10 pF puts the crossover at 26 to 70 MHz with the 100 uA tail, 63 degrees
* of phase margin or more, as two 5 pF units. Bottom plates on VDD.
XCP1    VBP   VDD               cap_cmim w=57.7u l=57.7u
XCP2    VBP   VDD               cap_cmim w=57.7u l=57.7u

.ends lna_replica
