* noisepad: matched 6 dB pad in place of lna_top, noise path check
.param pad_db      = 6
.param pad_k       = {pow(10, pad_db/20)}
.param rpad_shunt  = {50*(pad_k+1)/(pad_k-1)}
.param rpad_series = {50*(pad_k*pad_k-1)/(2*pad_k)}

* ------------------------------------------------------------------------------
* Silent source and load, as in the noise bench
* ------------------------------------------------------------------------------
VS      src   0     dc 0 ac 1
RSRC    src   rfin  50 noisy=0
RLOAD   rfout 0     50 noisy=0

* ------------------------------------------------------------------------------
* Pi pad of ideal resistors at the circuit temperature
* ------------------------------------------------------------------------------
RPAD1   rfin  0     {rpad_shunt}
RPAD2   rfin  rfout {rpad_series}
RPAD3   rfout 0     {rpad_shunt}

* circuit temperature as a node voltage, in degrees C
BTEMP   tc    0     v=temper

.options sparse
.control
pre_set num_threads=1
set wr_vecnames
set wr_singlescale
op
let celsius = v(tc)
set celsius = "$&celsius"
noise v(rfout) VS lin 3 2.3e9 2.5e9 1
setplot noise1
let circuit_temperature_c = 0*frequency + $celsius
wrdata noise.dat all
.endc
.end
