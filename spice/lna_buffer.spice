* ==============================================================================
* lna_buffer.spice  push-pull source follower into 50 ohm
* ==============================================================================

.subckt lna_buffer IN INB OUT VBN VDDO VSS

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* Gate biased at VDDO through 10 k, so the source sits near 0.45 V and the sink
* keeps about 0.3 V of VDS at ss_cold.
XRB     IN    VDDO  VSS         rppd w=0.5u l=19.2u
* 40 fingers of 4 um, about 40 mS at 4 mA, as four RF instances of ten
XMF1    VDDO  IN    SRC   VSS   sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMF2    VDDO  IN    SRC   VSS   sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMF3    VDDO  IN    SRC   VSS   sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMF4    VDDO  IN    SRC   VSS   sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
* 40 unit fingers of 2 um in four RF instances, 4 mA mirrored from VBN
* through XRSG.  Its gate is AC-coupled to INB, the gate of the last cell,
* which is in antiphase with IN: the sink pulls as the follower lets go, so
* the buffer is push-pull.  That gave 2.4 dB more output intercept and 3 dB
* more gain than a plain sink.
XMS1    SRC   SG    VSS   VSS   sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XMS2    SRC   SG    VSS   VSS   sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XMS3    SRC   SG    VSS   VSS   sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XMS4    SRC   SG    VSS   VSS   sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
* 10 k with 4 pF, 4 MHz
XRSG    SG    VBN   VSS         rppd w=0.5u l=19.2u
XCSG    INB   SG                cap_cmim w=51.6u l=51.6u

* ------------------------------------------------------------------------------
* Output DC block
* ------------------------------------------------------------------------------
* 12 pF is 13 ohm at 1 GHz in series with the 50 ohm load, as two 6 pF units
* under the kit's largest MIM
XCO1    OUT   SRC               cap_cmim w=63.2u l=63.2u
XCO2    OUT   SRC               cap_cmim w=63.2u l=63.2u

.ends lna_buffer
