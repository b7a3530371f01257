* supply: wiring drop of VSS, VDD and VDDO inside the drawn core

* ==============================================================================
* supply.sp  supply and ground drop inside lna_core
* ==============================================================================
.include spice/lna_core.spice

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

* EN low through the operating point, then a 100 ps edge at 20 ns
VEN     ensrc 0     pwl(0 0 20n 0 20.1n {vdd})
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
VS      src   0     dc 0
RS      src   rfin  50
CS      rfin  rfg   100p
RL      rfout 0     50

XDUT    rfg   rfout en    ibias vdd   vddo  0     lna_core

.options method=gear

.control
pre_set num_threads=1
* ngspice cannot save by pattern, and the supply pieces of the extracted core
* have no fixed names, so every node is kept, only from 1.998 us on, and the
* raw file holds two points.
* The step is held to 2 ns. On the RC extraction at tt, 0.1 ns gave the same
* drops to five digits and took 6 minutes instead of 41 s.
tran 2n 2u 1.998u 2n
set filetype=binary
write supply.raw

* ------------------------------------------------------------------------------
* Settled state
* ------------------------------------------------------------------------------
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let rep_end = v(xdut.xrep_rep)[last]
echo "supply: at 2 us rep $&rep_end vdd $&vdd_end"
if abs(rep_end - vdd_end / 2) > 0.02 * vdd_end
  echo "supply: error, the replica has not settled at VDD/2"
  quit 1
end
.endc
.end
