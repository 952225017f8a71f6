* varactor_pair oxide at the tank's largest swing: vtune 0.2, 0.6 and 1.0 V, settled and through the supply ramp

.param swing=0.4 pvt=0.2 pstart=0

* supplies, tune and bias current ramp together in 200 ps from pstart of their
* final values, so pstart=1 starts the record settled
vcc vcc 0 pwl(0 {pstart * vdd} 200p {vdd})
vctl vctl 0 pwl(0 {pstart * vctl} 200p {vctl})
vtune vtune_drive 0 pwl(0 {pstart * pvt} 200p {pvt})
rtune vtune_drive vtune 1k

* vbias as the tail DAC makes it, a mirrored current into a kit resistor
ibias 0 vbias pwl(0 {pstart * 50u} 200p 50u)
xrvbias vbias 0 0 rppd w=1u l=6.9u

* tank drive
* Each side swings about vcc through 20 ohm. The swing grows with vcc, since
* the tank cannot swing before the core has its supply.
btp tp_drive 0 v = v(vcc) * (1 + {swing / vdd} * sin(2 * pi * 77e9 * time))
btn tn_drive 0 v = v(vcc) * (1 - {swing / vdd} * sin(2 * pi * 77e9 * time))
rtp tp_drive tp 20
rtn tn_drive tn 20

* The pair does not use the buffer supply. It is loaded here only because
* every corner sets it.
vbuf vbuf 0 {vbuf}
rbuf vbuf 0 10k

xdut tp tn vtune vbias vcc vctl 0 varactor_pair

.options reltol=1e-3 method=trap

.control
set num_threads=1
save v(vcc) v(vctl) v(tp) v(tn) v(vtune) v(vbias) v(xdut.gatep) v(xdut.gaten) v(xdut.start) v(xdut.delay)
let oxide = 0
foreach start 1 0
 foreach mv 200 600 1000
  let tune = $mv / 1000
  alterparam pvt = $&tune
  alterparam pstart = $start
  reset
  tran 0.2p 1n 0 0.2p

  * Source, drain and well all sit on vtune, so each gate's oxide sees its
  * gate node against vtune alone. The running maximum uses 'gt', because
  * let reads '>' as a redirection.
  let worst = 0
  foreach gate gatep gaten
   let across = vecmax(abs(v(xdut.$gate) - v(vtune)))
   let worst = worst + (across gt worst) * (across - worst)
  end

  * start-up sinks, gate to drain and to ground, and the pulse inverter
  foreach gate gatep gaten
   let across = vecmax(abs(v(xdut.start) - v(xdut.$gate)))
   let worst = worst + (across gt worst) * (across - worst)
  end
  foreach node start delay
   let across = vecmax(abs(v(xdut.$node)))
   let worst = worst + (across gt worst) * (across - worst)
  end
  let across = vecmax(abs(v(vctl) - v(xdut.delay)))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(v(xdut.start) - v(xdut.delay)))
  let worst = worst + (across gt worst) * (across - worst)
  let peak = vecmax(abs(v(tp) - v(vcc)))
  echo "start $start, vtune $mv mV: tank peak $&peak V, largest oxide voltage $&worst V"
  let oxide = oxide + (worst gt oxide) * (worst - oxide)
  destroy all
 end
end
echo "oxide_v = $&oxide"
.endc

.end
