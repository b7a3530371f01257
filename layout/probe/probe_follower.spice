* ==============================================================================
* probe_follower.spice  one follower unit and one sink unit of lna_buffer
* ==============================================================================

.subckt probe_follower IN SG SRC VDDO VSS
XMF     VDDO  IN    SRC   VSS   sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMS     SRC   SG    VSS   VSS   sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
.ends probe_follower
