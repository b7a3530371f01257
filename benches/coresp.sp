* coresp: S-parameters of lna_core from RFG, and the match's kit parts
.include spice/lna_core.spice

* ==============================================================================
* coresp.sp  core two-port and match parts for the match fit
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VSUP    sup   0     {vdd}
LDD     sup   fdd   1n
RDD     fdd   vdd   0.5
LDO     sup   fdo   1n
RDO     fdo   vddo  0.5
* IBIAS law: 100 uA at 27 C, proportional to absolute temperature
BIB     sup   ibias i=100u*(temper+273.15)/300.15
RIB     sup   ibias 1meg
VEN     ensrc 0     {vdd}
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Core ports
* ------------------------------------------------------------------------------
* RFG holds the gate bias of cell 1, so port 1 reaches it through an ideal
* 1 uF block, 1.6 mohm at 100 MHz.
V1      p1    0     dc 0 ac 1 portnum 1 z0 50
CBLK    p1    rfg   1u
V2      rfout 0     dc 0 ac 0 portnum 2 z0 50

XCORE   rfg   rfout en    ibias vdd   vddo  0     lna_core

* ------------------------------------------------------------------------------
* Match parts, each on a port of its own
* ------------------------------------------------------------------------------
* Two rppd lengths at the match's width give the resistance as a line in
* length, and one plate gives the MIM capacitance per area at the corner.
V3      p3    0     dc 0 ac 0 portnum 3 z0 50
XRA     p3    0     0     rppd w=10u l=1u
V4      p4    0     dc 0 ac 0 portnum 4 z0 50
XRB     p4    0     0     rppd w=10u l=3u
V5      p5    0     dc 0 ac 0 portnum 5 z0 50
XCM     p5    0           cap_cmim w=100u l=100u

.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 200 1e8 2e10
wrdata coresp.dat S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_4 S_5_5

* parts at 2.4 GHz (point 23)
let z3 = 50 * (1 + S_3_3) / (1 - S_3_3)
let z4 = 50 * (1 + S_4_4) / (1 - S_4_4)
let z5 = 50 * (1 + S_5_5) / (1 - S_5_5)
let rppd_1u_ohm = real(z3[23])
let rppd_3u_ohm = real(z4[23])
let cmim_ff_um2 = -1e15 / (2 * pi * frequency[23] * imag(z5[23])) / 1e4
echo "rppd_1u_ohm = $&rppd_1u_ohm"
echo "rppd_3u_ohm = $&rppd_3u_ohm"
echo "cmim_ff_um2 = $&cmim_ff_um2"
.endc
.end
