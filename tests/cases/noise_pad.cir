* Matched 10 dB pads between the noise bench's source and a noiseless load

* differential source of 2 x 50 ohm, as in the noise bench
vin src_p src_n dc 0 ac 1
rsrc_p src_p inp 50
rsrc_n src_n inn 50
rfloat src_n 0 1e12 noisy=0

* one 50 ohm pi pad on each side, at the circuit temperature
rpad1p inp 0 96.2475
rpad2p inp outp 71.1512
rpad3p outp 0 96.2475
rpad1n inn 0 96.2475
rpad2n inn outn 71.1512
rpad3n outn 0 96.2475

* the noise bench's mode parameter, which the pads ignore
.param lg_level = 0

* noiseless matched loads
rload_p outp 0 50 noisy=0
rload_n outn 0 50 noisy=0

.control
op

* hold the source at 290 K as the noise bench does
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp
noise v(outp, outn) vin lin 3 2.4e9 2.5e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* repeat after a reset, as the noise bench does for its low-gain mode
alterparam lg_level = 1
reset
op
let source_dtemp = 16.85 - @rsrc_p[temp]
alter rsrc_p dtemp = source_dtemp
alter rsrc_n dtemp = source_dtemp
noise v(outp, outn) vin lin 3 2.4e9 2.5e9
setplot noise3
wrdata noise_lg.txt inoise_spectrum
.endc
.end
