* ==============================================================================
* lna_pdown.spice  enable buffer, power-down switches, start-up window
* ==============================================================================

.subckt lna_pdown EN ENI ENB SX SY VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* Enable inverters
* ------------------------------------------------------------------------------
* small first stage, to load EN and its 1 kohm lightly
XMN1    ENB   EN    VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XMP1    ENB   EN    VDD   VDD   sg13_lv_pmos w=2u l=0.13u ng=1
* twice the first stage, for the gates of the VBP lift and the divider foot
XMN2    ENI   ENB   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XMP2    ENI   ENB   VDD   VDD   sg13_lv_pmos w=4u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Disabled, VBN is grounded (IBIAS then flows here) and VBP is lifted to VDD,
* so every driver, load, sink and the OTA tail are off.
* 100 uA of IBIAS holds VBN near 10 mV
XMSN    VBN   ENB   VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
* lifts VBP, its 10 pF and the cells' filters to within 1 % of VDD in 70 ns
XMSP    VBP   ENI   VDD   VDD   sg13_lv_pmos w=8u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Start-up window
* ------------------------------------------------------------------------------
* One timer serves every cell, so the bypass windows of all nine close
* together. ST trails VBN and ends the window when it crosses the threshold of
* the first inverter. SX is high and SY low while the window is open. The
* window closes after the bias has settled, and at the slow corner at -40 C
* it stays open beyond 1 us after EN: on the RC extraction at ss_cold SY
* rises 1.07 us after EN (a copy of the enable bench with SY saved, at
* 312cfe4). The gain is lower until it closes.
* Figures of single devices below come from ngspice runs of the device alone
* on the kit's models (gate loads at tt, threshold and current at each corner).
* 315 k into 2 pF
XRST    ST    VBN   VSS         rppd w=0.5u l=606u
* gate capacitor of 14 um square, about 2 pF, inverted for every value of ST
XCST    VDD   ST    VDD   VDD   sg13_lv_pmos w=14u l=14u ng=1
* Window reset.  ENB is high while disabled, so ST empties within some 10 ns
* and the next enable opens a full window; through XRST alone, a 200 ns
* dropout left ST past the trip point and the window shut.
XMRS    ST    ENB   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
* A weak pull-up puts the threshold near that of the NMOS (0.36 to 0.45 V)
* and keeps the current with ST at VBN below 1.1 uA. Sized for the eight
* XMAS gates (15 fF) and the SX wire.
XMI1N   SX    ST    VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XMI1P   SX    ST    VDD   VDD   sg13_lv_pmos w=0.3u l=4u ng=1
* The weak pull-up alone would take tens of ns to lift the SX wire after a
* dropout, so SX is pulled high while ENI is low.
XMRX    SX    ENI   VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1
* nine XMGS gates (42 fF when on) and the SY wire.  The slope of SX sets the
* edges of SY to about 13 ns (enable bench, schematic).
XMI2N   SY    SX    VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P   SY    SX    VDD   VDD   sg13_lv_pmos w=2u l=0.13u ng=1

.ends lna_pdown
