* ==============================================================================
* probe_driver.spice  one cell 1 driver unit, RF model
* ==============================================================================

.subckt probe_driver G D VSS
XMN     D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
.ends probe_driver
