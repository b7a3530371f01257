* ==============================================================================
* lna_cell.spice  diode-loaded cell with peaking, stages 3 and 4
* ==============================================================================

.subckt lna_cell G D VBN VBP SX SY VDD VSS

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* 12 unit fingers of 2 um, 12 times one bias-diode finger: 1.2 mA and about
* 8.5 mS at tt. A stage is three instances in parallel.
XMN     D     G     VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
* gate bias from VBN, 20 k an instance
XRG     G     VBN   VSS         rppd w=0.5u l=39.1u

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* 8 unit fingers of 7 um, 4 times the replica load, all tied to the drain
* through CPA above 8 MHz. The cell gain is then a ratio of transconductances
* (about 0 dB at 1 GHz), which tracks over process and temperature. XRPK
* delays the diode's gate, so the load turns inductive above a few GHz and
* the gain rises to 1 to 3 dB at 5 GHz. This peaking flattens the fall
* of the match and of cells 1 and 2 at the band edge. 1.2 kohm peaked near
* 3 GHz and raised the gain at 2.4 GHz, and so the IM3 of this stage, more
* than at 5 GHz.
XMPA    D     PGA   VDD   VDD   sg13_lv_pmos w=56u l=0.13u ng=8 rfmode=1
* 2.7 k beside the load carries a fifth of the cell current, so the loads
* run at a lower VSG and VBP sits higher above the OTA's output floor
XRS     VDD   D     VSS         rppd w=0.5u l=5.28u
* 40 k and 0.5 pF, 8 MHz
XRPA    PGA   VBP   VSS         rppd w=0.5u l=78.2u
* 600 ohm
XRPK    PGA   PK    VSS         rppd w=2u l=4.36u
XCPA    PK    D                 cap_cmim w=18.3u l=18.3u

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

.ends lna_cell
