* corenoise: noise of lna_core from RFG at five source impedances
.include spice/lna_core.spice

* ==============================================================================
* corenoise.sp  core noise parameters for the match fit
* ==============================================================================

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
* Silent source impedance and load
* ------------------------------------------------------------------------------
* RSRC, LSRC and CSRC are altered for each run below. CSRC also blocks DC
* from RFG, which holds the gate bias of cell 1.
VS      src   0     dc 0 ac 1
RSRC    src   n1    50 noisy=0
LSRC    n1    n2    1e-15
CSRC    n2    rfg   1u
RLOAD   rfout 0     50 noisy=0

XCORE   rfg   rfout en    ibias vdd   vddo  0     lna_core

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* 75 MHz steps, so 1.2, 1.575 and 2.4 GHz are points. The fit takes the
* core's four noise parameters from the five runs by least squares, and the
* fifth run is the check on them. Sparse 1.3 replaces the configuration's
* KLU, because ngspice 45 runs no .noise with KLU.
* pivrel=1e-9 as in the noise bench, which orders the RC extraction in seconds.
.options sparse pivrel=1e-9
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
set rvalues = ( 50 20 150 50 50 )
set lvalues = ( 1e-15 1e-15 1e-15 4e-9 1e-15 )
set cvalues = ( 1e-6 1e-6 1e-6 1e-6 2e-12 )
let index = 1
foreach resistance $rvalues
  let inductance = $lvalues[$&index]
  let capacitance = $cvalues[$&index]
  alter RSRC = $resistance
  alter LSRC = $&inductance
  alter CSRC = $&capacitance
  noise v(rfout) VS lin 17 1.2e9 2.4e9
  setplot previous
  let rsrc = 0 * frequency + $resistance
  let lsrc = 0 * frequency + $&inductance
  let csrc = 0 * frequency + $&capacitance
  wrdata corenoise{$&index}.dat inoise_spectrum rsrc lsrc csrc
  let index = index + 1
end

* the core alone from 50 ohm at 2.4 GHz (point 16 of the first run)
setplot noise1
let core_nf_2g4_db = 10 * log10(1 + inoise_spectrum[16] ^ 2 / (4 * boltz * 290 * 50))
echo "core_nf_2g4_db = $&core_nf_2g4_db"
.endc
.end
