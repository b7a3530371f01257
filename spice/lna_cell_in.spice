* ==============================================================================
* lna_cell_in.spice  first gain cell, sized for noise
* ==============================================================================

.subckt lna_cell_in G D VBN VBP ENB SY VDD VSS

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* 80 unit fingers of 2 um, 80 times one bias-diode finger: 8 mA and about
* 58 mS at tt. Each RF-model instance adds about 40 ohm of gate resistance
* that the finger count does not divide, so the driver is sixteen instances
* of five fingers (2.5 ohm in parallel) rather than one of eighty (40 ohm).
XMN1    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN2    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN3    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN4    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN5    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN6    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN7    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN8    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN9    D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN10   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN11   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN12   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN13   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN14   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN15   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMN16   D     G     VSS   VSS   sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
* gate bias from VBN. 5 k with the 36 pF of the match at the gate gives
* 0.18 us, which D1 multiplies after the start-up window ends; with 10 k the
* drain had not settled 1 us after enable at ss_hot.
XRG     G     VBN   VSS         rppd w=0.5u l=9.6u

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* The load is split to keep its noise low. XMP1 to XMP4, 20 unit fingers of
* 6 um at VBP, carry 3 mA (ten replica loads). Their gates are AC-coupled to
* the input through XCP while XRP biases them from VBP, so their current
* amplifies too and the cell has the gm of both devices for 8 mA. With XCP
* on VDD instead, the noise figure at ss_hot was over the limit. As one
* instance of 20 fingers the RF model put 26 ohm of gate resistance on the
* input. XRL, about 120 ohm, carries the other 5 mA with a noise current of
* 4kT/R. D1 does not track the replica: it moves with the rppd corner, VDD
* and temperature, from 0.43 V at ss_hot to 0.80 V at ff_cold. XRL is 7 um
* wide because it carries about 6.2 mA at ff, 1.32 V and 85 C, and the kit
* allows an rppd 1.2 mA per um; its length keeps the 4 um resistor's value.
XMP1    D     PG    VDD   VDD   sg13_lv_pmos w=30u l=0.13u ng=5 rfmode=1
XMP2    D     PG    VDD   VDD   sg13_lv_pmos w=30u l=0.13u ng=5 rfmode=1
XMP3    D     PG    VDD   VDD   sg13_lv_pmos w=30u l=0.13u ng=5 rfmode=1
XMP4    D     PG    VDD   VDD   sg13_lv_pmos w=30u l=0.13u ng=5 rfmode=1
XRL     VDD   D     VSS         rppd w=7u l=2.765u
* VBP filter, 20 k with 2 pF, 4 MHz
XRP     PG    VBP   VSS         rppd w=0.5u l=39.1u
* The loads of cells 2 to 4 are shunted and so sit at a lower VSG than this
* one needs for its 3 mA. 139 k to ENB, which is low while enabled, holds PG
* 13 % below VBP. ENB is high while disabled, so the divider draws no current,
* and it does not move when the start-up window closes.
XRPG    PG    ENB   VSS         rppd w=0.5u l=272u
XCP     PG    G                 cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Start-up bypass
* ------------------------------------------------------------------------------
* XMGS is opened by the same window as in lna_cell. It charges the 28 pF
* series capacitor of the input match in about 50 ns, so D1
* reaches its final value early and does not drag the gate of cell 2 through
* the first coupling capacitor. The load filter needs no bypass here.
* 1.5 kohm with its bulk on VBN, and the drain, on G, is the inner diffusion.
* Twice the width costs 0.07 dB of S11 at ff_cold and settles no faster.
XMGS    G     SY    VBN   VBN   sg13_lv_pmos w=4u l=0.13u ng=2

.ends lna_cell_in
