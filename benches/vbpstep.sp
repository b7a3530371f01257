* vbpstep: closed-loop response of VBP to a small current step

* ==============================================================================
* vbpstep.sp  small-step transient of the replica loop
* ==============================================================================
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

* enabled through the operating point
VEN     ensrc 0     {vdd}
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
RS      rfin  0     50
RL      rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------
* 5 uA out of VBP at 100 ns, a 100 ps edge.  The loop answers with a dip and a
* recovery whose overshoot reads the phase margin (16 % is 60 degrees for a
* two-pole loop).
ISTEP   xdut.xcore.vbp 0 dc 0 pwl(0 0 100n 0 100.1n 5u)

.options method=gear
.save v(xdut.xcore.vbp)

.control
pre_set num_threads=1
tran 0.02n 200n 0 0.05n

* ------------------------------------------------------------------------------
* Response
* ------------------------------------------------------------------------------
* The crossover sets the first 30 ns: a fast dip and its recovery.  A slow
* hump from the cells' filters on VBP follows over some 300 ns, so the level
* after the fast part is taken from 20 to 30 ns after the step.
meas tran vbp_before avg v(xdut.xcore.vbp) from=50n to=100n
meas tran vbp_low    min v(xdut.xcore.vbp) from=100n to=120n
meas tran vbp_fast   avg v(xdut.xcore.vbp) from=120n to=130n
let step_mv = (vbp_before - vbp_fast) * 1e3
let dip_mv  = (vbp_before - vbp_low) * 1e3
if step_mv < 1e-3
  echo "vbpstep: error, the step did not move VBP"
  quit 1
end
let overshoot_pct = 100 * (dip_mv - step_mv) / step_mv
echo "step_mv = $&step_mv"
echo "dip_mv = $&dip_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
