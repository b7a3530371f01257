* ==============================================================================
* lna_core.spice  drawn core: four cells, buffer and bias blocks
* ==============================================================================

.subckt lna_core RFG RFOUT EN IBIAS VDD VDDO VSS

* ------------------------------------------------------------------------------
* Signal chain
* ------------------------------------------------------------------------------
* Cell 2 is two instances of lna_cell_split, whose gain keeps the noise of
* the later cells low.  Cells 3 and 4 are three instances each of lna_cell,
* whose peaking lifts the band edge.  Cell 3 drives cell 4 and the buffer's
* sink gate, so it gets a third instance.
XCELL1  RFG   D1    VBN   VBP   ENB   SY    VDD   VSS   lna_cell_in
* 4 pF, 42 times the two-instance input
XCC1    G2    D1                cap_cmim w=51.6u l=51.6u
XCELL2A G2    D2    VBN   VBP   SX    SY    VDD   VSS   lna_cell_split
XCELL2B G2    D2    VBN   VBP   SX    SY    VDD   VSS   lna_cell_split
* 4 pF, 28 times the three-instance input
XCC2    G3    D2                cap_cmim w=51.6u l=51.6u
XCELL3A G3    D3    VBN   VBP   SX    SY    VDD   VSS   lna_cell
XCELL3B G3    D3    VBN   VBP   SX    SY    VDD   VSS   lna_cell
XCELL3C G3    D3    VBN   VBP   SX    SY    VDD   VSS   lna_cell
* 6 pF, 25 times the three-instance input and the sink gate (about 0.24 pF)
XCC3    G4    D3                cap_cmim w=63.2u l=63.2u
XCELL4A G4    D4    VBN   VBP   SX    SY    VDD   VSS   lna_cell
XCELL4B G4    D4    VBN   VBP   SX    SY    VDD   VSS   lna_cell
XCELL4C G4    D4    VBN   VBP   SX    SY    VDD   VSS   lna_cell
XCC4    GB    D4                cap_cmim w=63.2u l=63.2u
XBUF    GB    G4    RFOUT VBN   VDDO  VSS   lna_buffer

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS   IBIAS VBN   VDD   VSS   lna_bias
XREP    VBN   VBP   ENI   ENB   VDD   VSS   XREP_REP lna_replica
XPD     EN    ENI   ENB   SX    SY    VBN   VBP   VDD   VSS   lna_pdown

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* 30 pF on VDD and 12 pF on VDDO, each damped by 5 ohm of rppd so the bench's
* 1 nH feed does not ring near 0.9 GHz. The capacitors are units of 7.5 pF and
* 6 pF, under the kit's largest MIM of 75 um square.
XRDD    VDD   NDD   VSS         rppd w=40u l=0.5u
XCDD1   NDD   VSS               cap_cmim w=70.7u l=70.7u
XCDD2   NDD   VSS               cap_cmim w=70.7u l=70.7u
XCDD3   NDD   VSS               cap_cmim w=70.7u l=70.7u
XCDD4   NDD   VSS               cap_cmim w=70.7u l=70.7u
XRDO    VDDO  NDO   VSS         rppd w=40u l=0.5u
XCDO1   NDO   VSS               cap_cmim w=63.2u l=63.2u
XCDO2   NDO   VSS               cap_cmim w=63.2u l=63.2u

.ends lna_core
