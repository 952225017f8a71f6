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

.options reltol=1e-3 method=gear klu

.control
save v(vcc) v(vccbuf) v(vctl) v(iref) v(vtune) i(vcc) i(vccbuf) i(vctl) v(xvco.xtail.pbias) v(xvco.vbias)
* gate nodes that see the tank swing
save v(xvco.xbank.gate0) v(xvco.xbank.gate1) v(xvco.xbank.gate2) v(xvco.xbank.xcell0_platen) v(xvco.xbank.xcell0_platep) v(xvco.xbank.xcell1a_platen) v(xvco.xbank.xcell1a_platep) v(xvco.xbank.xcell1b_platen) v(xvco.xbank.xcell1b_platep) v(xvco.xbank.xcell2a_platen) v(xvco.xbank.xcell2a_platep) v(xvco.xbank.xcell2b_platen) v(xvco.xbank.xcell2b_platep) v(xvco.xbank.xcell2c_platen) v(xvco.xbank.xcell2c_platep) v(xvco.xbank.xcell2d_platen) v(xvco.xbank.xcell2d_platep) v(xvco.xvaractor.gaten) v(xvco.xvaractor.gatep)
* the varactor's start-up sinks and their pulse inverter
save v(xvco.xvaractor.start) v(xvco.xvaractor.delay)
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
  * oxide from the start of the ramp: the static rail, then every gate that sees the tank swing.
  * The bank's plates are probed by their names in its extracted layout (xcell0_platep), where
  * they are labelled, so this deck runs on the drawn bank only. Inner nets are copied to plain
  * vectors first.
  let pbias = v(xvco.xtail.pbias)
  let vbias = v(xvco.vbias)
  let gatep = v(xvco.xvaractor.gatep)
  let gaten = v(xvco.xvaractor.gaten)
  let gate0 = v(xvco.xbank.gate0)
  let xcell0_platep = v(xvco.xbank.xcell0_platep)
  let xcell0_platen = v(xvco.xbank.xcell0_platen)
  let gate1 = v(xvco.xbank.gate1)
  let xcell1a_platep = v(xvco.xbank.xcell1a_platep)
  let xcell1a_platen = v(xvco.xbank.xcell1a_platen)
  let xcell1b_platep = v(xvco.xbank.xcell1b_platep)
  let xcell1b_platen = v(xvco.xbank.xcell1b_platen)
  let gate2 = v(xvco.xbank.gate2)
  let xcell2a_platep = v(xvco.xbank.xcell2a_platep)
  let xcell2a_platen = v(xvco.xbank.xcell2a_platen)
  let xcell2b_platep = v(xvco.xbank.xcell2b_platep)
  let xcell2b_platen = v(xvco.xbank.xcell2b_platen)
  let xcell2c_platep = v(xvco.xbank.xcell2c_platep)
  let xcell2c_platen = v(xvco.xbank.xcell2c_platen)
  let xcell2d_platep = v(xvco.xbank.xcell2d_platep)
  let xcell2d_platen = v(xvco.xbank.xcell2d_platen)
  meas tran oxide max v(vctl) from=0 to=1.2n
  * bias mirror on vcc: gate to drain and gate to well
  let drain = abs(pbias - vbias)
  let well = abs(v(vcc) - pbias)
  foreach across drain well
   meas tran swing max $across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach gate gatep gaten
   let across = abs($gate - v(vtune))
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  let start = v(xvco.xvaractor.start)
  let delay = v(xvco.xvaractor.delay)
  let sinkp = abs(start - gatep)
  let sinkn = abs(start - gaten)
  let pulldown = abs(delay)
  let pullup = abs(v(vctl) - delay)
  let output = abs(start - delay)
  foreach across start sinkp sinkn pulldown pullup output
   meas tran swing max $across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach plate xcell0_platep xcell0_platen
   let across = abs(gate0 - $plate)
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach plate xcell1a_platep xcell1a_platen xcell1b_platep xcell1b_platen
   let across = abs(gate1 - $plate)
   meas tran swing max across from=0 to=1.2n
   if swing > oxide
    let oxide = swing
   end
  end
  foreach plate xcell2a_platep xcell2a_platen xcell2b_platep xcell2b_platen xcell2c_platep xcell2c_platen xcell2d_platep xcell2d_platen
   let across = abs(gate2 - $plate)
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
