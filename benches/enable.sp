* enable: settling of the bias loop after EN rises

* ==============================================================================
* enable.sp  bias settling and idle ripple after enable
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

* EN low through the operating point, then a 100 ps edge at 20 ns
* With dropout=1 EN also falls at 2.02 us and rises again at 2.22 us, and the
* settling is taken from that second edge, with the start-up windows only
* partly discharged.
.param dropout=0
VEN     ensrc 0     pwl(0 0 20n 0 20.1n {vdd} 2.02u {vdd} 2.0201u {vdd*(1-dropout)}
+ 2.22u {vdd*(1-dropout)} 2.2201u {vdd})
VDROP   drop  0     {dropout}
RDROP   drop  0     1meg
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
RS      rfin  0     50
RL      rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.options method=gear
.save v(vdd) v(rfout) v(drop) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
+ v(xdut.xcore.xrep_rep) v(xdut.xcore.d1) v(xdut.xcore.d2)
+ v(xdut.xcore.d3) v(xdut.xcore.d4)

.control
pre_set num_threads=1
tran 0.1n 5.3u 0 1n

* ------------------------------------------------------------------------------
* Disabled start
* ------------------------------------------------------------------------------
* A failed operating point turns silently into a transient one, so the state
* at t = 0 is checked before anything is measured.
let vbn0 = v(xdut.xcore.vbn)[0]
let vbp0 = v(xdut.xcore.vbp)[0]
let vdd0 = v(vdd)[0]
echo "enable: at t = 0 vbn $&vbn0 vbp $&vbp0 vdd $&vdd0"
if (vbn0 > 0.05) | (vbp0 < vdd0 - 0.05)
  echo "enable: error, the operating point is not the disabled state"
  quit 1
end

* ------------------------------------------------------------------------------
* Final values
* ------------------------------------------------------------------------------
* Each node is averaged over the last 100 ns and must hold within a quarter of
* the settling band there, or the run was too short to name a final value.
meas tran vdd_end avg v(vdd) from=5.2u to=5.3u
let band = 0.01 * vdd_end

meas tran vbn_end avg v(xdut.xcore.vbn)      from=5.2u to=5.3u
meas tran vbp_end avg v(xdut.xcore.vbp)      from=5.2u to=5.3u
meas tran rep_end avg v(xdut.xcore.xrep_rep) from=5.2u to=5.3u
meas tran d1_end  avg v(xdut.xcore.d1)       from=5.2u to=5.3u
meas tran d2_end  avg v(xdut.xcore.d2)       from=5.2u to=5.3u
meas tran d3_end  avg v(xdut.xcore.d3)       from=5.2u to=5.3u
meas tran d4_end  avg v(xdut.xcore.d4)       from=5.2u to=5.3u

let err_vbn = abs(v(xdut.xcore.vbn) - vbn_end)
let err_vbp = abs(v(xdut.xcore.vbp) - vbp_end)
let err_rep = abs(v(xdut.xcore.xrep_rep) - rep_end)
let err_d1  = abs(v(xdut.xcore.d1) - d1_end)
let err_d2  = abs(v(xdut.xcore.d2) - d2_end)
let err_d3  = abs(v(xdut.xcore.d3) - d3_end)
let err_d4  = abs(v(xdut.xcore.d4) - d4_end)

* worst node at each time point
let err = err_vbn
let err = err + (err_vbp - err) * (err_vbp gt err)
let err = err + (err_rep - err) * (err_rep gt err)
let err = err + (err_d1  - err) * (err_d1  gt err)
let err = err + (err_d2  - err) * (err_d2  gt err)
let err = err + (err_d3  - err) * (err_d3  gt err)
let err = err + (err_d4  - err) * (err_d4  gt err)

meas tran err_tail max err from=5.2u to=5.3u
if err_tail > band / 4
  echo "enable: error, a node still moves in the last 100 ns"
  quit 1
end

* ------------------------------------------------------------------------------
* Settling time
* ------------------------------------------------------------------------------
let err_band = err / band
let tedge = 20n + 2.2u * v(drop)[0]
let settled_at = -1
meas tran settled_at when err_band=1 cross=last
if settled_at <= tedge
  echo "enable: error, no settling crossing after the EN edge"
  quit 1
end
let settle_ns = (settled_at - tedge) * 1e9

* ------------------------------------------------------------------------------
* Operating point reached
* ------------------------------------------------------------------------------
let rep_err_pct  = 100 * (rep_end - vdd_end / 2) / vdd_end
let margin_low   = vbp_end - 0.25
let margin_high  = vdd_end - 0.15 - vbp_end
let vbp_margin_v = margin_low
if margin_high < margin_low
  let vbp_margin_v = margin_high
end

meas tran rfout_pp pp v(rfout) from=5.2u to=5.3u
let ripple_mv = rfout_pp * 1e3

echo "settle_ns = $&settle_ns"
echo "rep_err_pct = $&rep_err_pct"
echo "vbp_margin_v = $&vbp_margin_v"
echo "ripple_mv = $&ripple_mv"
.endc
.end
