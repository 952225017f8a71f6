* baobab-tank range edges: bands 0 and 7 at the tune ends, band 7 at mid tune, tail code 2

.include circuits/vco_top.sp

.param pband=0 pvt=600

* supplies
vcc vcc 0 {vdd}
vccbuf vccbuf 0 {vbuf}
vctl vctl 0 {vctl}

* codes and tune, each through 1 kohm
vband2 band2_drive 0 {pband*vctl}
rband2 band2_drive band2 1k
vband1 band1_drive 0 {pband*vctl}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {pband*vctl}
rband0 band0_drive band0 1k
vtail1 tail1_drive 0 {vctl}
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 0
rtail0 tail0_drive tail0 1k
vtune vtune_drive 0 {pvt/1000}
rtune vtune_drive vtune 1k

* reference current
iref 0 iref 200u
rref iref 0 100k

xvco vcc vccbuf vctl 0 vtune band2 band1 band0 tail1 tail0 iref outp outn vco_top

* loads
rloadp outp 0 50
rloadn outn 0 50

* start-up kick, as in the tuning bench
ikick xvco.tp xvco.tn PULSE(0 10m 1p 0.5p 0.5p 1.5p 1)

* Trap at 0.2 ps reads within about 12 MHz of gear at 0.1 ps with half the
* time points. A record that stopped at 0.6 or 0.6001 ns ended some trap runs
* with a vanishing last step, so the record stops at 0.60123 ns.
.options reltol=1e-3 method=trap

.control
save v(xvco.tp) v(xvco.tn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* band 0 at both tune ends, then band 7 at every tune
alterparam pband = 0
alterparam pvt = 200
reset
tran 0.2p 0.60123n 0 0.2p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata edges_b0_v200.dat vd v(outp) v(outn)
destroy all

alterparam pband = 0
alterparam pvt = 1000
reset
tran 0.2p 0.60123n 0 0.2p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata edges_b0_v1000.dat vd v(outp) v(outn)
destroy all

alterparam pband = 1
alterparam pvt = 200
reset
tran 0.2p 0.60123n 0 0.2p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata edges_b7_v200.dat vd v(outp) v(outn)
destroy all

alterparam pband = 1
alterparam pvt = 600
reset
tran 0.2p 0.60123n 0 0.2p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata edges_b7_v600.dat vd v(outp) v(outn)
destroy all

alterparam pband = 1
alterparam pvt = 1000
reset
tran 0.2p 0.60123n 0 0.2p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata edges_b7_v1000.dat vd v(outp) v(outn)
destroy all
.endc

.end
