* ==============================================================================
* lna_cell_split.spice  split-load gain cell, stage 2
* ==============================================================================

.subckt lna_cell_split G D VBN VBP SX SY VDD VSS

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* 12 unit fingers of 2 um, 12 times one bias-diode finger: 1.2 mA and about
* 8.5 mS at tt. A stage is two instances in parallel.
XMN     D     G     VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
* gate bias from VBN, 20 k an instance
XRG     G     VBN   VSS         rppd w=0.5u l=39.1u

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* 8 unit fingers of 7 um in two parts, 4 times the replica load. Above 8 MHz
* the gate of XMPA (5 fingers) is tied to the drain through XRPK and CPA, so
* that part is a diode of about 6 mS, and XMPB (3 fingers) is a current
* source. The cell gain is then a ratio of transconductances, about 4 dB at
* 2.4 GHz and higher than that of lna_cell, so that cells 3 and 4 add little
* noise.
* XRPK peaks the gain at the band edge as in lna_cell.
XMPA    D     PGA   VDD   VDD   sg13_lv_pmos w=35u l=0.13u ng=5 rfmode=1
* 40 k and 0.5 pF, 8 MHz
XRPA    PGA   VBP   VSS         rppd w=0.5u l=78.2u
* 800 ohm
XRPK    PGA   PK    VSS         rppd w=2u l=5.90u
XCPA    PK    D                 cap_cmim w=18.3u l=18.3u
XMPB    D     PGB   VDD   VDD   sg13_lv_pmos w=21u l=0.13u ng=3 rfmode=1
* shunt as in lna_cell
XRS     VDD   D     VSS         rppd w=0.5u l=5.28u
XRPB    PGB   VBP   VSS         rppd w=0.5u l=78.2u
XCPB    PGB   VDD               cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Start-up bypass
* ------------------------------------------------------------------------------
* After enable, G and PGA would settle through R_G and RPA with the cell gain
* multiplying both time constants (0.4 us and 0.15 us at tt), and the whole
* chain would follow. While the window of lna_pdown is open (SY low, SX high),
* XMGS holds G at VBN and XMAS holds PGA at VBP instead, so the coupling
* capacitor and CPA take their final charge while the drains already follow
* the replica. Both switches are off in operation and in power-down.
* The bulk is on VBN, so the full 0.64 to 0.76 V of VBN drives it to about
* 2 kohm an instance, 4 ns for cell 2 on its 4 pF coupling capacitor. The
* drain, on G, is the inner diffusion. With 4 um on the gate of cell 2 the
* chain still rings inside the window and ss_cold settles 0.2 us later. Each
* 2 um on a gate costs about 0.05 dB of S21 at 5 GHz.
XMGS    G     SY    VBN   VBN   sg13_lv_pmos w=3u l=0.13u ng=2
* 2.8 to 7.6 kohm against the 40 k of RPA, with the body effect of VBP
XMAS    PGA   SX    VBP   VSS   sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_cell_split
