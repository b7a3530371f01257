* mismatch: S21 of lna_top at 2.4 GHz, one mismatch sample a run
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
save v(rfout) v(vdd) v(xdut.xcore.xrep_rep)

* A sample whose operating point is not the enabled one must not count.
op
let rep_dc = v(xdut.xcore.xrep_rep)
let vdd_dc = v(vdd)
if abs(rep_dc - vdd_dc / 2) > 0.02 * vdd_dc
  echo "mismatch: error, the replica is off mid-rail at the operating point"
  quit 1
end

ac lin 1 2.4e9 2.4e9
let s21 = db(2*v(rfout))
let s21_2g4_db = s21
let pass = 0
if s21_2g4_db >= 12
  let pass = 1
end
echo "s21_2g4_db = $&s21_2g4_db"
echo "s21_2g4_pass = $&pass"
.endc
.end
