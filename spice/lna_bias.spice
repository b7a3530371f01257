* ==============================================================================
* lna_bias.spice  driver bias reference from the bench current
* ==============================================================================

.subckt lna_bias IBIAS VBN VDD VSS

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* short from the pin to the reference, kept as a resistor so the pin can be probed
XRI     IBIAS NB    VSS         rppd w=2u l=0.5u
* IBIAS sets NB. Both cascodes take their gate from VBN, so the reference and
* its copy are cut while VBN is grounded and the bench current then runs
* through XMST.
* Sixteen fingers of 4 um at 2 um stay saturated with the 0.25 to 0.3 V left
* under the cascodes, and their low output conductance lets XMR and XMM match
* although the cascode drains sit on different nodes.
XMR     NR    NB    VSS   VSS   sg13_lv_nmos w=64u l=2u ng=16
* wide, so that its VGS leaves that headroom
XMRC    NB    VBN   NR    VSS   sg13_lv_nmos w=32u l=0.5u ng=8
* Start-up path. It carries IBIAS into VBN until the cascodes conduct and is
* off in operation, where NB sits about 0.35 V below VBN.
XMST    NB    NB    VBN   VSS   sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Copy into the bias diode
* ------------------------------------------------------------------------------
* same sizes as XMR and XMRC
XMM     NM    NB    VSS   VSS   sg13_lv_nmos w=64u l=2u ng=16
XMC     PD    VBN   NM    VSS   sg13_lv_nmos w=32u l=0.5u ng=8
* Ten and 41 fingers of 8 um at 2 um. XMPM sees only VDD - VBN, 0.32 V at
* ss_hot, against about 0.65 V across XMPD, and loses current to its output
* conductance at the slow corners. The 41st finger makes that up, so the
* drivers run 0.6 % (ss_cold) to 5 % (ff_cold) above one IBIAS a finger and
* never below it, which would cost noise figure at ss_hot.
XMPD    PD    PD    VDD   VDD   sg13_lv_pmos w=80u l=2u ng=10
XMPM    VBN   PD    VDD   VDD   sg13_lv_pmos w=328u l=2u ng=41

* ------------------------------------------------------------------------------
* Bias diode
* ------------------------------------------------------------------------------
* Four unit fingers of 2 um carry four times IBIAS, so each carries IBIAS and
* every driver, the buffer sink, the replica and the OTA tail stay whole
* multiples of one finger. At enable the copy charges the 25 pC of gates and
* coupling capacitors that the start-up bypass of each cell hangs on VBN,
* which IBIAS alone needs 0.3 us for at ss_cold.
XMB     VBN   VBN   VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=4

* VBN decoupling
* 5 pF against the diode's 0.34 kohm, 94 MHz
XCB     VBN   VSS               cap_cmim w=57.7u l=57.7u

.ends lna_bias
