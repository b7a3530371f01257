* power: supply power enabled and disabled

* ==============================================================================
* power.sp  supply power, enabled and then disabled
* ==============================================================================
.include spice/lna_core.spice
.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* IBIAS is drawn from the supply source, so its power is counted there
VSUP    sup   0     {vdd}
LDD     sup   fdd   1n
RDD     fdd   vdd   0.5
LDO     sup   fdo   1n
RDO     fdo   vddo  0.5
* IBIAS law: 100 uA at 27 C, proportional to absolute temperature
BIB     sup   ibias i=100u*(temper+273.15)/300.15
RIB     sup   ibias 1meg

* enabled through the operating point, EN falls with a 100 ps edge at 400 ns
VEN     ensrc 0     pulse({vdd} 0 400n 100p 100p 10u 20u)
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
RS      rfin  0     50
RL      rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.options method=gear
.save v(sup) i(vsup) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
+ v(xdut.xcore.xrep_rep)

.control
pre_set num_threads=1
* No RF drives the chain, so 2 ns a step at most: against 0.1 ns, power at
* tt was the same to five digits (26.995 and 0.12311 mW, extracted core) and
* the run took 40 s instead of ten minutes
tran 1n 1u 0 2n

* ------------------------------------------------------------------------------
* State checks
* ------------------------------------------------------------------------------
* The operating point is taken enabled. A failed one turns silently into a
* transient one, so both states are checked before power is reported.
meas tran vdd_on  avg v(vdd)                from=200n to=400n
meas tran rep_on  avg v(xdut.xcore.xrep_rep) from=200n to=400n
meas tran vbn_off max v(xdut.xcore.vbn)      from=800n to=1u
meas tran vbp_off min v(xdut.xcore.vbp)      from=800n to=1u
meas tran vdd_off avg v(vdd)                from=800n to=1u
if abs(rep_on - vdd_on / 2) > 0.02 * vdd_on
  echo "power: error, the replica is off mid-rail while enabled"
  quit 1
end
if (vbn_off > 0.05) | (vbp_off < vdd_off - 0.05)
  echo "power: error, the bias lines are not off while disabled"
  quit 1
end

* ------------------------------------------------------------------------------
* Power
* ------------------------------------------------------------------------------
let psup = -v(sup) * i(vsup)
meas tran p_on  avg psup from=200n to=400n
meas tran p_off avg psup from=800n to=1u
let pdc_mw  = p_on * 1e3
let pdis_mw = p_off * 1e3

echo "pdc_mw = $&pdc_mw"
echo "pdis_mw = $&pdis_mw"
.endc
.end
