* core: the drawn core alone between 50 ohm ports, gain at 2.4 and 5 GHz

* ==============================================================================
* core.sp  gain of lna_core without its input match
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
VEN     ensrc 0     {vdd}
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* RFG carries the gate bias of cell 1, so the source is AC-coupled.
VS      src   0     dc 0 ac 1
RS      src   rfin  50
CS      rfin  rfg   100p
RL      rfout 0     50

XDUT    rfg   rfout en    ibias vdd   vddo  0     lna_core

.control
pre_set num_threads=1
* ac lin 2 returns one point in ngspice, so three are run (2.4, 3.7, 5 GHz).
ac lin 3 2.4e9 5e9

* Into a matched load the available power is |vs|^2 / 8 Rs, so the transducer
* gain is |2 v(rfout) / vs|^2.
let gain = db(2 * v(rfout))
let core_s21_2g4_db = gain[0]
let core_s21_5g_db  = gain[2]
echo "core_s21_2g4_db = $&core_s21_2g4_db"
echo "core_s21_5g_db = $&core_s21_5g_db"
.endc
.end
