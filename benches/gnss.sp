* gnss: noise figure of lna_top at 1.2 and 1.575 GHz, 50 ohm source at 290 K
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
* Sweep
* ------------------------------------------------------------------------------
* Five points 375 MHz apart, so that 1.2 and 1.575 GHz lie on the sweep.
* Sparse 1.3 replaces the configuration's KLU, because ngspice 45 runs no
* .noise with KLU.
* pivrel=1e-9 as in the noise bench, which orders the RC extraction in seconds.
.options sparse pivrel=1e-9
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(rfout) VS lin 5 0.075e9 1.575e9 1
setplot noise1
wrdata noise.dat all
.endc
.end
