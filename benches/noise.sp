* noise: noise figure of lna_top at 2.4 GHz, 50 ohm source at 290 K
.include spice/lna_core.spice
.include spice/lna_top.spice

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

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

* ------------------------------------------------------------------------------
* Noise sweep
* ------------------------------------------------------------------------------
* Sparse 1.3 replaces the configuration's KLU, because ngspice 45 runs no
* .noise with KLU. pivrel=1e-9 lets Sparse take diagonal pivots: with its
* default threshold it spent 8 minutes ordering the complex matrix of the RC
* extraction, at any first frequency, and with 1e-9 it takes seconds for the
* same noise to 9 digits.
.options sparse pivrel=1e-9
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(rfout) VS lin 3 1e6 2.4e9 1
setplot noise1
wrdata noise.dat all
.endc
.end
