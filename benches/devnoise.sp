* devnoise: rppd thermal noise against 4kTR, channel-noise factor of one driver
.param vgs=0.695

* ------------------------------------------------------------------------------
* rppd of 10 k, noise across it open-circuit at 10 MHz, below its own RC corner
* ------------------------------------------------------------------------------
VR      rtop  0     dc 0 ac 1
XR      rtop  rbot  0           rppd w=0.5u l=19.2u
RLR     rbot  0     1e9 noisy=0
* a second copy for the DC value
VM      rm    0     1
XRM     rm    0     0           rppd w=0.5u l=19.2u
* simulation temperature as a node voltage, in degrees C
BT      tc    0     v=temper
RT      tc    0     1meg

* ------------------------------------------------------------------------------
* One sg13_lv_nmos of ten 2 um fingers at the cell 1 bias
* ------------------------------------------------------------------------------
VG      g     0     dc {vgs} ac 1
VD      dsup  0     0.6
* noiseless drain resistor; the noise voltage at the drain is i_n (RD || ro)
RD      dsup  d     100 noisy=0
XM      d     g     0     0     sg13_lv_nmos w=20u l=0.13u ng=10

.options sparse
.control
pre_set num_threads=1
op
let rval = -1/i(vm)
set rv = "$&rval"
let tk = v(tc)+273.15
set tkv = "$&tk"
let gm = @n.xm.nsg13_lv_nmos[gm]
let gds = @n.xm.nsg13_lv_nmos[gds]
let idrain = @n.xm.nsg13_lv_nmos[ids]
set gmv = "$&gm"
set gdsv = "$&gds"

noise v(rbot) VR lin 1 10e6 10e6
let ratio = onoise_spectrum^2/(4*1.380649e-23*$tkv*$rv)
let rppd_noise_ratio = ratio
echo "rppd_ohm = $rv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

noise v(d) VG lin 1 2.4e9 2.4e9
let rout = 1/(1/100 + $gdsv)
let gamma = onoise_spectrum^2/(4*1.380649e-23*$tkv*$gmv*rout^2)
let gamma_nmos = gamma
let gm_ms = $gmv*1000
echo "gm_ms = $&gm_ms"
echo "gamma_nmos = $&gamma_nmos"
.endc
.end
