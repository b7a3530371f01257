* currents: DC current of every MOS and rppd of lna_core after enable

* ==============================================================================
* currents.sp  device currents of lna_core for the density check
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
VEN     ensrc 0     pwl(0 0 20n 0 20.1n {vdd})
REN     ensrc en    1k

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
RS      rfin  0     50
RL      rfout 0     50

XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top

.options method=gear
.save v(vdd) v(fdo) v(vddo) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
+ v(xdut.xcore.xrep_rep) v(xdut.xcore.d1) v(xdut.xcore.d2)
+ v(xdut.xcore.d3) v(xdut.xcore.d4)

.control
pre_set num_threads=1
tran 0.1n 2u 0 1n

* ------------------------------------------------------------------------------
* Enabled and settled
* ------------------------------------------------------------------------------
* Device currents are read from the state of the last time point, so the
* bias nodes must have stopped moving before that point.
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let rep_end = v(xdut.xcore.xrep_rep)[length(v(vdd)) - 1]
if abs(rep_end - vdd_end / 2) > 0.02 * vdd_end
  echo "currents: error, the replica is off mid-rail at the end"
  quit 1
end

meas tran vbn_pp pp v(xdut.xcore.vbn)      from=1.9u to=2u
meas tran vbp_pp pp v(xdut.xcore.vbp)      from=1.9u to=2u
meas tran rep_pp pp v(xdut.xcore.xrep_rep) from=1.9u to=2u
meas tran d1_pp  pp v(xdut.xcore.d1)       from=1.9u to=2u
meas tran d2_pp  pp v(xdut.xcore.d2)       from=1.9u to=2u
meas tran d3_pp  pp v(xdut.xcore.d3)       from=1.9u to=2u
meas tran d4_pp  pp v(xdut.xcore.d4)       from=1.9u to=2u
let moving = vbn_pp
let moving = moving + (vbp_pp - moving) * (vbp_pp gt moving)
let moving = moving + (rep_pp - moving) * (rep_pp gt moving)
let moving = moving + (d1_pp - moving) * (d1_pp gt moving)
let moving = moving + (d2_pp - moving) * (d2_pp gt moving)
let moving = moving + (d3_pp - moving) * (d3_pp gt moving)
let moving = moving + (d4_pp - moving) * (d4_pp gt moving)
if moving > 1e-3
  echo "currents: error, a bias node still moves in the last 100 ns"
  quit 1
end

* ------------------------------------------------------------------------------
* Devices below lna_core
* ------------------------------------------------------------------------------
set nmos = ( xcell1.xmn1 xcell1.xmn2 xcell1.xmn3 xcell1.xmn4 xcell1.xmn5 xcell1.xmn6 xcell1.xmn7 xcell1.xmn8 )
set nmos = ( $nmos xcell1.xmn9 xcell1.xmn10 xcell1.xmn11 xcell1.xmn12 xcell1.xmn13 xcell1.xmn14 xcell1.xmn15 xcell1.xmn16 )
set nmos = ( $nmos xcell2a.xmn xcell2a.xmas xcell2b.xmn xcell2b.xmas )
set nmos = ( $nmos xcell3a.xmn xcell3a.xmas xcell3b.xmn xcell3b.xmas xcell3c.xmn xcell3c.xmas )
set nmos = ( $nmos xcell4a.xmn xcell4a.xmas xcell4b.xmn xcell4b.xmas xcell4c.xmn xcell4c.xmas )
set nmos = ( $nmos xbuf.xmf1 xbuf.xmf2 xbuf.xmf3 xbuf.xmf4 xbuf.xms1 xbuf.xms2 xbuf.xms3 xbuf.xms4 )
set nmos = ( $nmos xbias.xmr xbias.xmrc xbias.xmst xbias.xmm xbias.xmc xbias.xmb )
set nmos = ( $nmos xrep.xrn xrep.xmsw xrep.xmip xrep.xmin xrep.xmtl xrep.xmtd xrep.xmt xrep.xmtb xrep.xmts1 xrep.xmts2 xrep.xmre xrep.xmen )
set nmos = ( $nmos xpd.xmn1 xpd.xmn2 xpd.xmsn xpd.xmrs xpd.xmi1n xpd.xmi2n )

set pmos = ( xcell1.xmp1 xcell1.xmp2 xcell1.xmp3 xcell1.xmp4 xcell1.xmgs )
set pmos = ( $pmos xcell2a.xmpa xcell2a.xmpb xcell2a.xmgs xcell2b.xmpa xcell2b.xmpb xcell2b.xmgs )
set pmos = ( $pmos xcell3a.xmpa xcell3a.xmgs xcell3b.xmpa xcell3b.xmgs xcell3c.xmpa xcell3c.xmgs )
set pmos = ( $pmos xcell4a.xmpa xcell4a.xmgs xcell4b.xmpa xcell4b.xmgs xcell4c.xmpa xcell4c.xmgs )
set pmos = ( $pmos xbias.xmpd xbias.xmpm )
set pmos = ( $pmos xrep.xrp xrep.xmld xrep.xmlo xrep.xmlp xrep.xmlq xrep.xced xrep.xmep xrep.xmcl xrep.xmru )
set pmos = ( $pmos xpd.xmp1 xpd.xmp2 xpd.xmsp xpd.xcst xpd.xmi1p xpd.xmrx xpd.xmi2p )

set rppd = ( xcell1.xrg xcell1.xrl xcell1.xrp xcell1.xrpg )
set rppd = ( $rppd xcell2a.xrg xcell2a.xrs xcell2a.xrpa xcell2a.xrpk xcell2a.xrpb xcell2b.xrg xcell2b.xrs xcell2b.xrpa xcell2b.xrpk xcell2b.xrpb )
set rppd = ( $rppd xcell3a.xrg xcell3a.xrs xcell3a.xrpa xcell3a.xrpk xcell3b.xrg xcell3b.xrs xcell3b.xrpa xcell3b.xrpk )
set rppd = ( $rppd xcell3c.xrg xcell3c.xrs xcell3c.xrpa xcell3c.xrpk )
set rppd = ( $rppd xcell4a.xrg xcell4a.xrs xcell4a.xrpa xcell4a.xrpk xcell4b.xrg xcell4b.xrs xcell4b.xrpa xcell4b.xrpk )
set rppd = ( $rppd xcell4c.xrg xcell4c.xrs xcell4c.xrpa xcell4c.xrpk )
set rppd = ( $rppd xbuf.xrb xbuf.xrsg xbias.xri xrep.xrs xrep.xrt xrep.xrb xrep.xred xpd.xrst xrdd xrdo )

* ------------------------------------------------------------------------------
* Currents file
* ------------------------------------------------------------------------------
* A let that fails keeps the value it had, so each one starts from -1 and
* a device that ngspice cannot find stops the run.
echo "lna_core DC currents, A" > currents.txt
let count = 0
let largest = 0
foreach dev $nmos
  let current = -1
  let current = abs(@n.xdut.xcore.{$dev}.nsg13_lv_nmos[ids])
  if current < 0
    echo "currents: error, no drain current of $dev"
    quit 1
  end
  echo "$dev $&current" >> currents.txt
  let count = count + 1
  let largest = largest + (current - largest) * (current gt largest)
end
foreach dev $pmos
  let current = -1
  let current = abs(@n.xdut.xcore.{$dev}.nsg13_lv_pmos[ids])
  if current < 0
    echo "currents: error, no drain current of $dev"
    quit 1
  end
  echo "$dev $&current" >> currents.txt
  let count = count + 1
  let largest = largest + (current - largest) * (current gt largest)
end
foreach dev $rppd
  let current = -1
  let current = abs(@n.xdut.xcore.{$dev}.nr1[ibody])
  if current < 0
    echo "currents: error, no current of $dev"
    quit 1
  end
  echo "$dev $&current" >> currents.txt
  let count = count + 1
  let largest = largest + (current - largest) * (current gt largest)
end
echo "end $&count" >> currents.txt

* ------------------------------------------------------------------------------
* Last time point
* ------------------------------------------------------------------------------
* The VDDO feed carries the four follower drains alone, so their sum proves
* that the device values are those of the settled end and not of the
* disabled operating point.
let last = length(v(vdd)) - 1
let feed = (v(fdo)[last] - v(vddo)[last]) / 0.5
let follower = 0
foreach dev xbuf.xmf1 xbuf.xmf2 xbuf.xmf3 xbuf.xmf4
  let follower = follower + abs(@n.xdut.xcore.{$dev}.nsg13_lv_nmos[ids])
end
if abs(follower - feed) > 0.01 * feed
  echo "currents: error, the follower drains do not add up to the VDDO feed"
  quit 1
end

let devices = count
let largest_ma = largest * 1e3
let vddo_ma = feed * 1e3
echo "devices = $&devices"
echo "largest_ma = $&largest_ma"
echo "vddo_ma = $&vddo_ma"
.endc
.end
