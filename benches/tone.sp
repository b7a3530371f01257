* tone: 2.4 GHz tone at -40 dBm available through lna_top into 50 ohm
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
* Source and load
* ------------------------------------------------------------------------------
* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
VS      src   0     dc 0 sin(0 6.325m 2.4e9)
RSRC    src   rfin  50
RLOAD   rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.options method=gear
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout)
* 5 ps a step, 83 a period: against 2 ps, the gain at tt moved by 0.003 dB
* (22.640 against 22.637 dB, extracted core) and the run took 105 s
tran 5p 16n 0 5p
linearize v(rfout)
wrdata tran.dat v(rfout)
.endc
.end
