* twotone: two tones at 2.40 and 2.41 GHz through lna_top, third-order intercept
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
* each tone -35 dBm available from 50 ohm: 11.25 mV peak open-circuit
VS1     src   mid   dc 0 sin(0 11.25m 2.40e9)
VS2     mid   0     dc 0 sin(0 11.25m 2.41e9)
RSRC    src   rfin  50
RLOAD   rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.options method=gear
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout)
* At most 5 ps a step, 83 points a period at 2.4 GHz. On the schematic at
* ss_cold, 2 ps gave -18.159 dBm and 5 ps -18.162 dBm (8 ps -18.167 dBm). On
* the extracted core at ss_cold 2 ps had not finished after 20 minutes, and
* 5 ps took 8.4 minutes on two threads.
tran 5p 110n 0 5p
linearize v(rfout)
wrdata tran.dat v(rfout)
.endc
.end
