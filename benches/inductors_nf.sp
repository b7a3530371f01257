* inductors_nf: noise figure of lna_top with its inductors moved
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
* Silent source and load
* ------------------------------------------------------------------------------
* RSRC is silent, and rfmeas.noise adds its 290 K noise to inoise_spectrum,
* because ngspice 45 reads an instance temp= as 300.15 K plus its value.
VS      src   0     dc 0 ac 1
RSRC    src   rfin  50 noisy=0
RLOAD   rfout 0     50 noisy=0

XMATCH  rfin  rfg   0     lna_match l1_scale={l1_scale} l2_scale={l2_scale} q_inductor={q_inductor}
XCORE   rfg   rfout en    ibias vdd   vddo  0     lna_core

* 1.575, 1.9875 and 2.4 GHz. Sparse 1.3 replaces the configuration's KLU,
* because ngspice 45 runs no .noise with KLU.
* pivrel=1e-9 as in the noise bench, which orders the RC extraction in seconds.
.options sparse pivrel=1e-9
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(rfout) VS lin 3 1.575e9 2.4e9 1
setplot noise1
wrdata noise.dat all
.endc
.end
