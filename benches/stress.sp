* baobab-tank power and oxide stress: tail code 3, bands 0 and 7, vtune 0.2 and 1.0 V, from the supply ramp

.include circuits/vco_top.sp

.param pband=0 pvt=200

* supplies, codes, tune and reference, ramped together in 200 ps
vcc vcc 0 PWL(0 0 200p {vdd})
vccbuf vccbuf 0 PWL(0 0 200p {vbuf})
vctl vctl 0 PWL(0 0 200p {vctl})

vband2 band2_drive 0 PWL(0 0 200p {pband*vctl})
rband2 band2_drive band2 1k
vband1 band1_drive 0 PWL(0 0 200p {pband*vctl})
rband1 band1_drive band1 1k
vband0 band0_drive 0 PWL(0 0 200p {pband*vctl})
rband0 band0_drive band0 1k
vtail1 tail1_drive 0 PWL(0 0 200p {vctl})
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 PWL(0 0 200p {vctl})
rtail0 tail0_drive tail0 1k
vtune vtune_drive 0 PWL(0 0 200p {pvt/1000})
rtune vtune_drive vtune 1k

iref 0 iref PWL(0 0 200p 200u)
rref iref 0 100k

xvco vcc vccbuf vctl 0 vtune band2 band1 band0 tail1 tail0 iref outp outn vco_top

* loads
rloadp outp 0 50
rloadn outn 0 50

* start-up kick
* The same 10 mA pulse as the tuning bench, given once the supplies are up, so
* the oscillator reaches its full swing well inside the record.
ikick xvco.tp xvco.tn PULSE(0 10m 250p 0.5p 0.5p 1.5p 1)

.options reltol=1e-3 method=gear

.control
save v(vcc) v(vccbuf) v(vctl) v(iref) v(vtune) i(vcc) i(vccbuf) i(vctl) v(xvco.xtail.pbias) v(xvco.vbias)
* gate nodes that see the tank swing
save v(xvco.xbank.gate0) v(xvco.xbank.gate1) v(xvco.xbank.gate2) v(xvco.xbank.xcell0.platen) v(xvco.xbank.xcell0.platep) v(xvco.xbank.xcell1a.platen) v(xvco.xbank.xcell1a.platep) v(xvco.xbank.xcell1b.platen) v(xvco.xbank.xcell1b.platep) v(xvco.xbank.xcell2a.platen) v(xvco.xbank.xcell2a.platep) v(xvco.xbank.xcell2b.platen) v(xvco.xbank.xcell2b.platep) v(xvco.xbank.xcell2c.platen) v(xvco.xbank.xcell2c.platep) v(xvco.xbank.xcell2d.platen) v(xvco.xbank.xcell2d.platep) v(xvco.xvaractor.gaten) v(xvco.xvaractor.gatep)
foreach band 0 1
 foreach mv 200 1000
  alterparam pband = $band
  alterparam pvt = $mv
  reset
  tran 0.2p 1.2n 0 0.2p
  let pcore = -v(vcc)*i(vcc) - v(vctl)*i(vctl) + v(iref)*200e-6
  let pbuf = -v(vccbuf)*i(vccbuf)
  meas tran core avg pcore from=0.9n to=1.2n
  meas tran buf avg pbuf from=0.9n to=1.2n
  let core_mw = 1000*core
  let total_mw = 1000*(core + buf)
  echo "core_mw = $&core_mw"
  echo "total_mw = $&total_mw"
  * oxide from the start of the ramp: the static rail, then every gate that sees the tank swing
  meas tran oxide max v(vctl) from=0 to=1.2n
  * bias mirror on vcc: gate to drain and gate to well
  let across = max(abs(v(xvco.xtail.pbias) - v(xvco.vbias)), abs(v(vcc) - v(xvco.xtail.pbias)))
  meas tran swing max across from=0 to=1.2n
  if swing > oxide
   let oxide = swing
  end
  foreach gate gatep gaten
   let across = abs(v(xvco.xvaractor.$gate) - v(vtune))
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach plate xcell0.platep xcell0.platen
   let across = abs(v(xvco.xbank.gate0) - v(xvco.xbank.$plate))
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach plate xcell1a.platep xcell1a.platen xcell1b.platep xcell1b.platen
   let across = abs(v(xvco.xbank.gate1) - v(xvco.xbank.$plate))
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach plate xcell2a.platep xcell2a.platen xcell2b.platep xcell2b.platen xcell2c.platep xcell2c.platen xcell2d.platep xcell2d.platen
   let across = abs(v(xvco.xbank.gate2) - v(xvco.xbank.$plate))
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  echo "oxide_v = $&oxide"
  destroy all
 end
end
.endc

.end
