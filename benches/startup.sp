* baobab-tank start-up: supplies, control rail and iref ramp together in 200 ps

.include circuits/vco_top.sp
.include build/startup_kick.sp

.param pb2={floor(band/4)} pb1={floor(band/2)-2*floor(band/4)} pb0={band-2*floor(band/2)}

* supplies and reference, ramped
vcc vcc 0 PWL(0 0 200p {vdd})
vccbuf vccbuf 0 PWL(0 0 200p {vbuf})
vctl vctl 0 PWL(0 0 200p {vctl})
iref 0 iref PWL(0 0 200p 200u)
rref iref 0 100k

* codes through 1 kohm, ramped with the control rail
vband2 band2_drive 0 PWL(0 0 200p {pb2*vctl})
rband2 band2_drive band2 1k
vband1 band1_drive 0 PWL(0 0 200p {pb1*vctl})
rband1 band1_drive band1 1k
vband0 band0_drive 0 PWL(0 0 200p {pb0*vctl})
rband0 band0_drive band0 1k
vtail1 tail1_drive 0 PWL(0 0 200p {vctl})
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 0
rtail0 tail0_drive tail0 1k
vtune vtune_drive 0 PWL(0 0 200p 0.6)
rtune vtune_drive vtune 1k

xvco vcc vccbuf vctl 0 vtune band2 band1 band0 tail1 tail0 iref outp outn vco_top

* loads
rloadp outp 0 50
rloadn outn 0 50

* tank noise
* a seeded current the size of the tank's thermal noise starts the
* oscillator the same way at every run; ngspice devices are silent
xkick xvco.tp xvco.tn startup_kick

.options reltol=1e-3 method=gear klu

.control
save v(xvco.tp) v(xvco.tn)
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 0.5p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata startup.dat vd
.endc

.end
