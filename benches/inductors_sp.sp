* inductors_sp: S-parameters of lna_top with its inductors moved
.include spice/lna_core.spice
.include spice/lna_match.spice

* ------------------------------------------------------------------------------
* Inductor tolerance
* ------------------------------------------------------------------------------
* Factors on L1 and L2 and the inductors' Q at 2.4 GHz, set with --at. At
* their defaults lna_match is the nominal design.
.param l1_scale=1 l2_scale=1 q_inductor=10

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
* Ports
* ------------------------------------------------------------------------------
V1      rfin  0     dc 0 ac 1 portnum 1 z0 50
V2      rfout 0     dc 0 ac 0 portnum 2 z0 50

XMATCH  rfin  rfg   0     lna_match l1_scale={l1_scale} l2_scale={l2_scale} q_inductor={q_inductor}
XCORE   rfg   rfout en    ibias vdd   vddo  0     lna_core

.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 200 1e8 2e10
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
