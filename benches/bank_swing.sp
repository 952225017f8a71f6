* band_bank oxide at full tank swing: every band code, through the supply ramp and settled

.param swing=0.36 pb2=0 pb1=0 pb0=0

* vcc and vctl ramp together in 200 ps
vcc vcc 0 pwl(0 0 200p {vdd})
vctl vctl 0 pwl(0 0 200p {vctl})

* tank drive
* Each side swings about vcc through 5 ohm, which leaves 0.35 V at the drawn
* bank at code 7 (about 106 fF a side). The swing grows with vcc, since the
* tank cannot swing before the core has its supply.
btp tp_drive 0 v = v(vcc) * (1 + {swing / vdd} * sin(2 * pi * 77e9 * time))
btn tn_drive 0 v = v(vcc) * (1 - {swing / vdd} * sin(2 * pi * 77e9 * time))
rtp tp_drive tp 5
rtn tn_drive tn 5

* band code through 1 kohm, following vctl
vband2 band2_drive 0 pwl(0 0 200p {pb2 * vctl})
rband2 band2_drive band2 1k
vband1 band1_drive 0 pwl(0 0 200p {pb1 * vctl})
rband1 band1_drive band1 1k
vband0 band0_drive 0 pwl(0 0 200p {pb0 * vctl})
rband0 band0_drive band0 1k

* The bank does not use the buffer supply. It is loaded here only because
* every corner sets it.
vbuf vbuf 0 {vbuf}
rbuf vbuf 0 10k

xbank tp tn band2 band1 band0 vctl 0 band_bank

* reltol=1e-3 runs eight times faster than 1e-4 and moves the figure by
* under 1 mV.
.options method=gear reltol=1e-3

.control
save v(tp) v(tn) v(vctl) v(band2) v(band1) v(band0)
save v(xbank.gate0) v(xbank.gate1) v(xbank.gate2) v(xbank.bias0) v(xbank.bias1) v(xbank.bias2)
save v(xbank.xdriver0.clear) v(xbank.xdriver1.clear) v(xbank.xdriver2.clear)
save v(xbank.xcell0.platep) v(xbank.xcell0.platen)
save v(xbank.xcell1a.platep) v(xbank.xcell1a.platen) v(xbank.xcell1b.platep) v(xbank.xcell1b.platen)
save v(xbank.xcell2a.platep) v(xbank.xcell2a.platen) v(xbank.xcell2b.platep) v(xbank.xcell2b.platen)
save v(xbank.xcell2c.platep) v(xbank.xcell2c.platen) v(xbank.xcell2d.platep) v(xbank.xcell2d.platen)
let oxide = 0
foreach code 0 1 2 3 4 5 6 7
 let b2 = floor($code / 4)
 let b1 = floor($code / 2) - 2 * b2
 let b0 = $code - 2 * floor($code / 2)
 alterparam pb2 = $&b2
 alterparam pb1 = $&b1
 alterparam pb0 = $&b0
 reset
 tran 0.5p 0.6n

 * Probes get plain names first: signoff renames only literal v(...) probes
 * for the extracted netlist, and ngspice reads a dot after $bit as part of
 * the variable's name.
 let plate0p = v(xbank.xcell0.platep)
 let plate0n = v(xbank.xcell0.platen)
 let plate1ap = v(xbank.xcell1a.platep)
 let plate1an = v(xbank.xcell1a.platen)
 let plate1bp = v(xbank.xcell1b.platep)
 let plate1bn = v(xbank.xcell1b.platen)
 let plate2ap = v(xbank.xcell2a.platep)
 let plate2an = v(xbank.xcell2a.platen)
 let plate2bp = v(xbank.xcell2b.platep)
 let plate2bn = v(xbank.xcell2b.platen)
 let plate2cp = v(xbank.xcell2c.platep)
 let plate2cn = v(xbank.xcell2c.platen)
 let plate2dp = v(xbank.xcell2d.platep)
 let plate2dn = v(xbank.xcell2d.platen)
 let clear0 = v(xbank.xdriver0.clear)
 let clear1 = v(xbank.xdriver1.clear)
 let clear2 = v(xbank.xdriver2.clear)

 * Largest |V| over the whole run, ramp included, of every gate against every
 * terminal of its device. The running maximum uses 'gt', because let reads
 * '>' as a redirection.
 let worst = 0
 foreach plate plate0p plate0n
  let across = vecmax(abs(v(xbank.gate0) - $plate))
  let worst = worst + (across gt worst) * (across - worst)
 end
 foreach plate plate1ap plate1an plate1bp plate1bn
  let across = vecmax(abs(v(xbank.gate1) - $plate))
  let worst = worst + (across gt worst) * (across - worst)
 end
 foreach plate plate2ap plate2an plate2bp plate2bn plate2cp plate2cn plate2dp plate2dn
  let across = vecmax(abs(v(xbank.gate2) - $plate))
  let worst = worst + (across gt worst) * (across - worst)
 end
 foreach bit 0 1 2
  let gate = v(xbank.gate$bit)
  let clear = clear$bit
  let bias = v(xbank.bias$bit)
  let band = v(band$bit)
  let supply = v(vctl)
  * switch, clamps and reset against ground; reset against bias
  let across = vecmax(abs(gate))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(gate - bias))
  let worst = worst + (across gt worst) * (across - worst)
  * first inverter
  let across = vecmax(abs(band - supply))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(band - clear))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(band))
  let worst = worst + (across gt worst) * (across - worst)
  * second inverter and the nmos follower
  let across = vecmax(abs(clear - supply))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(clear - gate))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(clear - bias))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(clear))
  let worst = worst + (across gt worst) * (across - worst)
  * pmos follower, gate at ground: bias, and vctl on its well
  let across = vecmax(abs(bias))
  let worst = worst + (across gt worst) * (across - worst)
  let across = vecmax(abs(supply))
  let worst = worst + (across gt worst) * (across - worst)
 end

 echo "code $code: largest oxide voltage $&worst V"
 let oxide = oxide + (worst gt oxide) * (worst - oxide)
 destroy all
end
echo "oxide_v = $&oxide"
.endc

.end
