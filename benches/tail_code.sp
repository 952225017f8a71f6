* tail_dac core power at code 3, out held where the pair's emitters sit

* supplies ramp in 200 ps
vcc vcc 0 pwl(0 0 200p {vdd})
vctl vctl 0 pwl(0 0 200p {vctl})

* reference current and its source resistance
iref 0 iref_source pwl(0 0 200p 200u)
rref iref_source 0 100k
vsense iref_source iref 0

* code 3 through 1 kohm, both bits rising 100 ps after the supplies
vtail1 tail1_drive 0 pwl(0 0 300p 0 350p {vctl})
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 pwl(0 0 300p 0 350p {vctl})
rtail0 tail0_drive tail0 1k

* pair emitters, held
vout out 0 0.9

xdac out vbias iref tail1 tail0 vcc vctl 0 tail_dac

.control
set num_threads=1
save i(vout) i(vsense) i(vcc) i(vctl) v(iref) v(vbias) v(vcc) v(vctl)
tran 5p 3n
meas tran iout avg i(vout) from=2n to=3n
meas tran iin avg i(vsense) from=2n to=3n
meas tran vin avg v(iref) from=2n to=3n
meas tran icc avg i(vcc) from=2n to=3n
meas tran ictl avg i(vctl) from=2n to=3n
meas tran vbias avg v(vbias) from=2n to=3n
meas tran supply avg v(vcc) from=2n to=3n
meas tran control avg v(vctl) from=2n to=3n
* Parameters do not reach the control block, so the supplies are measured.
let core = 1000 * (-iout * supply + iin * vin - icc * supply - ictl * control)
let tail_ma = -1000 * iout
echo "core_mw = $&core"
echo "tail_ma = $&tail_ma"
let vbias_mv = 1000 * vbias
echo "vbias_mv = $&vbias_mv"
.endc

.end
