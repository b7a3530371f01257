* ==============================================================================
* probe_cell.spice  one lna_cell without its start-up bypass
* ==============================================================================

.subckt probe_cell G D VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
XMN     D     G     VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
XRG     G     VBN   VSS         rppd w=0.5u l=39.1u

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
XMPA    D     PGA   VDD   VDD   sg13_lv_pmos w=36u l=0.13u ng=6 rfmode=1
XRPA    PGA   VBP   VSS         rppd w=0.5u l=78.2u
XCPA    PGA   D                 cap_cmim w=18.3u l=18.3u
XMPB    D     PGB   VDD   VDD   sg13_lv_pmos w=18u l=0.13u ng=3 rfmode=1
XRPB    PGB   VBP   VSS         rppd w=0.5u l=78.2u
XCPB    PGB   VDD               cap_cmim w=18.3u l=18.3u

.ends probe_cell
