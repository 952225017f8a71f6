* baobab-tank tuning: every band code at vtune 0.2, 0.6 and 1.0 V, tail code 2 by default

.include circuits/vco_top.sp

.param pb2=0 pb1=0 pb0=0 pvt=600

* tail code bits, code 2
* signoff writes --at parameters again after the deck and ngspice keeps the last
* definition, so signoff sim --at ptail1=0 --at ptail0=1 runs code 1
.param ptail1=1 ptail0=0

* supplies
vcc vcc 0 {vdd}
vccbuf vccbuf 0 {vbuf}
vctl vctl 0 {vctl}

* codes and tune, each through 1 kohm
vband2 band2_drive 0 {pb2*vctl}
rband2 band2_drive band2 1k
vband1 band1_drive 0 {pb1*vctl}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {pb0*vctl}
rband0 band0_drive band0 1k
vtail1 tail1_drive 0 {ptail1*vctl}
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 {ptail0*vctl}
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

* start-up kick
* 10 mA for 2 ps puts about 0.5 V across the tank, near the settled swing,
* so that 0.6 ns is enough for 20 settled cycles
ikick xvco.tp xvco.tn PULSE(0 10m 1p 0.5p 0.5p 1.5p 1)

* Trap at 0.2 ps reads within about 12 MHz of gear at 0.1 ps with half the
* time points. A record that stopped at 0.6 or 0.6001 ns ended some trap runs
* with a vanishing last step, so the record stops at 0.60123 ns.
.options reltol=1e-3 method=trap

.control
save v(xvco.tp) v(xvco.tn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
foreach b2 0 1
 foreach b1 0 1
  foreach b0 0 1
   foreach mv 200 600 1000
    alterparam pb2 = $b2
    alterparam pb1 = $b1
    alterparam pb0 = $b0
    alterparam pvt = $mv
    reset
    tran 0.2p 0.60123n 0 0.2p
    let vd = v(xvco.tp) - v(xvco.tn)
    let code = 4*$b2 + 2*$b1 + $b0
    set fname = "tuning_b{$&code}_v{$mv}.dat"
    wrdata $fname vd v(outp) v(outn)
    destroy all
   end
  end
 end
end
.endc

.end
