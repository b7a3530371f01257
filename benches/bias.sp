* bias: operating point of the cells, the replica and its OTA

* ==============================================================================
* bias.sp  drains against the replica and saturation margins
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
VEN     ensrc 0     {vdd}
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
RS      rfin  0     50
RL      rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.control
op

* ------------------------------------------------------------------------------
* Enabled state
* ------------------------------------------------------------------------------
* A failed operating point turns silently into a transient one, so the
* replica must sit at mid-rail before anything is reported.
let vdd_dc = v(vdd)
let rep = v(xdut.xcore.xrep.rep)
if abs(rep - vdd_dc / 2) > 0.02 * vdd_dc
  echo "bias: error, the replica is off mid-rail at the operating point"
  quit 1
end

* ------------------------------------------------------------------------------
* Cell drains against the replica
* ------------------------------------------------------------------------------
let dev2 = abs(v(xdut.xcore.d2) - rep)
let dev3 = abs(v(xdut.xcore.d3) - rep)
let dev4 = abs(v(xdut.xcore.d4) - rep)
let worst = dev2
let worst = worst + (dev3 - worst) * (dev3 gt worst)
let worst = worst + (dev4 - worst) * (dev4 gt worst)
let drain_rep_pct = 100 * worst / vdd_dc
let d1_v = v(xdut.xcore.d1)

* ------------------------------------------------------------------------------
* Saturation margins, VDS less the model's saturation voltage
* ------------------------------------------------------------------------------
* cell 1 driver and load, whose drain no loop holds
let d1n = @n.xdut.xcore.xcell1.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcell1.xmn1.nsg13_lv_nmos[vdss]
let d1p = abs(@n.xdut.xcore.xcell1.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcell1.xmp1.nsg13_lv_pmos[vdss])
let d1_sat_margin_v = d1n + (d1p - d1n) * (d1p lt d1n)

* OTA tail, pair and mirror
let tail = @n.xdut.xcore.xrep.xmt.nsg13_lv_nmos[vds] - @n.xdut.xcore.xrep.xmt.nsg13_lv_nmos[vdss]
let pairi = @n.xdut.xcore.xrep.xmip.nsg13_lv_nmos[vds] - @n.xdut.xcore.xrep.xmip.nsg13_lv_nmos[vdss]
let pairo = @n.xdut.xcore.xrep.xmin.nsg13_lv_nmos[vds] - @n.xdut.xcore.xrep.xmin.nsg13_lv_nmos[vdss]
let mirr = abs(@n.xdut.xcore.xrep.xmlo.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xrep.xmlo.nsg13_lv_pmos[vdss])
let ota = tail
let ota = ota + (pairi - ota) * (pairi lt ota)
let ota = ota + (pairo - ota) * (pairo lt ota)
let ota = ota + (mirr - ota) * (mirr lt ota)
let ota_tail_margin_v = tail
let ota_sat_margin_v = ota

* VBP against the OTA output range of 0.25 V to VDD - 0.15 V
let vbp = v(xdut.xcore.vbp)
let low = vbp - 0.25
let high = vdd_dc - 0.15 - vbp
let vbp_margin_v = low + (high - low) * (high lt low)

echo "drain_rep_pct = $&drain_rep_pct"
echo "d1_v = $&d1_v"
echo "d1_sat_margin_v = $&d1_sat_margin_v"
echo "ota_tail_margin_v = $&ota_tail_margin_v"
echo "ota_sat_margin_v = $&ota_sat_margin_v"
echo "vbp_margin_v = $&vbp_margin_v"
.endc
.end
