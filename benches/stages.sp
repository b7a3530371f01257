* stages: gain of each stage of lna_top at 2.4 and 5 GHz, each loaded by the next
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
VS      src   0     dc 0 ac 1
RSRC    src   rfin  50
RLOAD   rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.control
pre_set num_threads=1
save v(rfout) v(xdut.rfg) v(xdut.xcore.d1) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.g3) v(xdut.xcore.d3) v(xdut.xcore.g4) v(xdut.xcore.d4) v(xdut.xcore.gb)
ac lin 27 2.4e9 5e9
* match gain is taken against VS/2, the voltage across a matched load
let match = db(2*v(xdut.rfg))
let cell1 = db(v(xdut.xcore.d1)/v(xdut.rfg))
let couple1 = db(v(xdut.xcore.g2)/v(xdut.xcore.d1))
let cell2 = db(v(xdut.xcore.d2)/v(xdut.xcore.g2))
let couple2 = db(v(xdut.xcore.g3)/v(xdut.xcore.d2))
let cell3 = db(v(xdut.xcore.d3)/v(xdut.xcore.g3))
let couple3 = db(v(xdut.xcore.g4)/v(xdut.xcore.d3))
let cell4 = db(v(xdut.xcore.d4)/v(xdut.xcore.g4))
let couple4 = db(v(xdut.xcore.gb)/v(xdut.xcore.d4))
let buffer = db(v(rfout)/v(xdut.xcore.gb))
let chain = db(2*v(rfout))
foreach stage match cell1 couple1 cell2 couple2 cell3 couple3 cell4 couple4 buffer chain
  let gain = $stage
  let low = gain[0]
  let high = gain[26]
  echo {$stage}_2g4_db = $&low
  echo {$stage}_5g_db = $&high
end
.endc
.end
