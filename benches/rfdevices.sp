* rfdevices: gate resistance and capacitance of the RF instances at 2.4 GHz

* ==============================================================================
* rfdevices.sp  gate input of each RF instance shape, rfmode 1 and 0
* ==============================================================================

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------
* From an op analysis of the sparam deck at tt on the schematic (VBN 0.70 V,
* VBP 0.51 V, cell drains 0.60 V, buffer source 0.55 V).  The follower's
* bulk is grounded, as in lna_buffer.
.param vgs_driver   = 0.70
.param vds_driver   = 0.60
.param vsg_load     = 0.68
.param vsd_load     = 0.60
.param vgs_follower = 0.65
.param vds_follower = 0.65
.param vs_follower  = 0.55
.param vgs_sink     = 0.70
.param vds_sink     = 0.55

* ------------------------------------------------------------------------------
* Shapes
* ------------------------------------------------------------------------------
.param w_driver1   = 10u  ng_driver1   = 5
.param w_driver    = 24u  ng_driver    = 12
.param w_diode     = 48u  ng_diode     = 8
.param w_split     = 30u  ng_split     = 5
.param w_source    = 18u  ng_source    = 3
.param w_follower  = 40u  ng_follower  = 10
.param w_sink      = 20u  ng_sink      = 10

* ------------------------------------------------------------------------------
* Rails
* ------------------------------------------------------------------------------
* Every drain, source and bulk sits on an ideal source, so it is AC ground and
* the gate source alone is excited.
VDN     dn    0     {vds_driver}
VSP     sp    0     {vdd}
VDP     dp    0     {vdd-vsd_load}
VSF     sf    0     {vs_follower}
VDF     df    0     {vs_follower+vds_follower}
VDK     dk    0     {vds_sink}

* ------------------------------------------------------------------------------
* Cell 1 driver unit
* ------------------------------------------------------------------------------
VG_DRIVER1_RF1 g_driver1_rf1 0 dc {vgs_driver} ac 1
XDRIVER1_RF1   dn    g_driver1_rf1 0   0   sg13_lv_nmos w={w_driver1} l=0.13u ng={ng_driver1} rfmode=1
VG_DRIVER1_RF0 g_driver1_rf0 0 dc {vgs_driver} ac 1
XDRIVER1_RF0   dn    g_driver1_rf0 0   0   sg13_lv_nmos w={w_driver1} l=0.13u ng={ng_driver1} rfmode=0

* ------------------------------------------------------------------------------
* lna_cell driver
* ------------------------------------------------------------------------------
VG_DRIVER_RF1  g_driver_rf1  0 dc {vgs_driver} ac 1
XDRIVER_RF1    dn    g_driver_rf1  0   0   sg13_lv_nmos w={w_driver} l=0.13u ng={ng_driver} rfmode=1
VG_DRIVER_RF0  g_driver_rf0  0 dc {vgs_driver} ac 1
XDRIVER_RF0    dn    g_driver_rf0  0   0   sg13_lv_nmos w={w_driver} l=0.13u ng={ng_driver} rfmode=0

* ------------------------------------------------------------------------------
* lna_cell diode-tied load
* ------------------------------------------------------------------------------
VG_DIODE_RF1   g_diode_rf1   0 dc {vdd-vsg_load} ac 1
XDIODE_RF1     dp    g_diode_rf1   sp  sp  sg13_lv_pmos w={w_diode} l=0.13u ng={ng_diode} rfmode=1
VG_DIODE_RF0   g_diode_rf0   0 dc {vdd-vsg_load} ac 1
XDIODE_RF0     dp    g_diode_rf0   sp  sp  sg13_lv_pmos w={w_diode} l=0.13u ng={ng_diode} rfmode=0

* ------------------------------------------------------------------------------
* lna_cell_split current-source load
* ------------------------------------------------------------------------------
VG_SOURCE_RF1  g_source_rf1  0 dc {vdd-vsg_load} ac 1
XSOURCE_RF1    dp    g_source_rf1  sp  sp  sg13_lv_pmos w={w_source} l=0.13u ng={ng_source} rfmode=1
VG_SOURCE_RF0  g_source_rf0  0 dc {vdd-vsg_load} ac 1
XSOURCE_RF0    dp    g_source_rf0  sp  sp  sg13_lv_pmos w={w_source} l=0.13u ng={ng_source} rfmode=0

* ------------------------------------------------------------------------------
* lna_cell_split diode-tied load, the shape of cell 1's load units too
* ------------------------------------------------------------------------------
VG_SPLIT_RF1   g_split_rf1   0 dc {vdd-vsg_load} ac 1
XSPLIT_RF1     dp    g_split_rf1   sp  sp  sg13_lv_pmos w={w_split} l=0.13u ng={ng_split} rfmode=1
VG_SPLIT_RF0   g_split_rf0   0 dc {vdd-vsg_load} ac 1
XSPLIT_RF0     dp    g_split_rf0   sp  sp  sg13_lv_pmos w={w_split} l=0.13u ng={ng_split} rfmode=0

* ------------------------------------------------------------------------------
* Buffer follower unit
* ------------------------------------------------------------------------------
VG_FOLLOWER_RF1 g_follower_rf1 0 dc {vs_follower+vgs_follower} ac 1
XFOLLOWER_RF1  df    g_follower_rf1 sf 0   sg13_lv_nmos w={w_follower} l=0.13u ng={ng_follower} rfmode=1
VG_FOLLOWER_RF0 g_follower_rf0 0 dc {vs_follower+vgs_follower} ac 1
XFOLLOWER_RF0  df    g_follower_rf0 sf 0   sg13_lv_nmos w={w_follower} l=0.13u ng={ng_follower} rfmode=0

* ------------------------------------------------------------------------------
* Buffer sink unit
* ------------------------------------------------------------------------------
VG_SINK_RF1    g_sink_rf1    0 dc {vgs_sink} ac 1
XSINK_RF1      dk    g_sink_rf1    0   0   sg13_lv_nmos w={w_sink} l=0.13u ng={ng_sink} rfmode=1
VG_SINK_RF0    g_sink_rf0    0 dc {vgs_sink} ac 1
XSINK_RF0      dk    g_sink_rf0    0   0   sg13_lv_nmos w={w_sink} l=0.13u ng={ng_sink} rfmode=0

.control
pre_set num_threads=1
ac lin 1 2.4e9 2.4e9

* Re(Zin) and Im(Yin)/w of every gate
let omega = 2*pi*2.4e9
foreach name driver1_rf1 driver1_rf0 driver_rf1 driver_rf0 diode_rf1 diode_rf0 split_rf1 split_rf0 source_rf1 source_rf0 follower_rf1 follower_rf0 sink_rf1 sink_rf0
  let yin = -i(vg_$name)
  let rg = real(1/yin)
  let cg = imag(yin)/omega*1e15
  echo "rg_{$name}_ohm = $&rg"
  echo "cg_{$name}_ff = $&cg"
end
.endc
.end
