* baobab-tank start-up: supplies, control rail and iref ramp together in 200 ps

.include circuits/vco_top.sp
.include build/startup_kick.sp

.param pb2={floor(band/4)} pb1={floor(band/2)-2*floor(band/4)} pb0={band-2*floor(band/2)}

* tune in mV, 600 unless a row sets it
.param pvt=600

* Every source ramps from 0. With held=1 each starts at its level from the
* operating point instead, which gives the settled amplitude.
.param held=0

* supplies and reference, ramped
vcc vcc 0 PWL(0 {held*vdd} 200p {vdd})
vccbuf vccbuf 0 PWL(0 {held*vbuf} 200p {vbuf})
vctl vctl 0 PWL(0 {held*vctl} 200p {vctl})
iref 0 iref PWL(0 {held*200u} 200p 200u)
rref iref 0 100k

* codes through 1 kohm, ramped with the control rail
vband2 band2_drive 0 PWL(0 {held*pb2*vctl} 200p {pb2*vctl})
rband2 band2_drive band2 1k
vband1 band1_drive 0 PWL(0 {held*pb1*vctl} 200p {pb1*vctl})
rband1 band1_drive band1 1k
vband0 band0_drive 0 PWL(0 {held*pb0*vctl} 200p {pb0*vctl})
rband0 band0_drive band0 1k
vtail1 tail1_drive 0 PWL(0 {held*vctl} 200p {vctl})
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 0
rtail0 tail0_drive tail0 1k
vtune vtune_drive 0 PWL(0 {held*pvt/1000} 200p {pvt/1000})
rtune vtune_drive vtune 1k

xvco vcc vccbuf vctl 0 vtune band2 band1 band0 tail1 tail0 iref outp outn vco_top

* loads
rloadp outp 0 50
rloadn outn 0 50

* tank noise
* a seeded current the size of the tank's thermal noise starts the
* oscillator the same way at every run; ngspice devices are silent
xkick xvco.tp xvco.tn startup_kick

* kick for the held run only
* Half the tuning deck's 10 mA, because the full pulse stopped gear at the pair
* with a vanishing time step in 2 of 8 held runs at tt. At ss_hot in band 7
* the held amplitude is the same within 0.01 % for 2, 3, 5 and 10 mA.
ikickheld xvco.tp xvco.tn PULSE(0 {held*5m} 1p 0.5p 0.5p 1.5p 1)

.options reltol=1e-3 method=gear klu

.control
save v(xvco.tp) v(xvco.tn)
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 0.5p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata startup.dat vd
destroy all

* settled amplitude, from 1 to 2 ns of the held run
alterparam held = 1
reset
tran 0.5p 2n 0 0.5p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata steady.dat vd
.endc

.end
