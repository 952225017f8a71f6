* vco_pair start-up on the tank line and rails, lowest band load, code-2 tail current, 200 ps supply ramp

* rest of band 7's capacitance a side at each tap, with a series loss for its Q at 77 GHz
* (bank at code 7 about 95 fF at Q 12, varactor at 1.0 V about 70 fF at Q 9.5, buffer input
* about 11 fF at Q 2.3, from the blocks' admittance at tt)
.param cbank=95f rbank=1.8
.param cvaractor=70f rvaractor=3.1
.param cbuffer=11f rbuffer=81

.include build/tank_line.sp
.include build/tank_bus.sp
.include build/startup_kick.sp

* load sizes
* cap_cmim near 1.5 fF/um2; rsil 1 um long at 7 ohm/sq with 4.5 ohm um at each head
.param wbank={sqrt(cbank/1.5e-3)} rwbank={(2*4.5e-6 + 7*1e-6)/rbank}
.param wvaractor={sqrt(cvaractor/1.5e-3)} rwvaractor={(2*4.5e-6 + 7*1e-6)/rvaractor}
.param wbuffer={sqrt(cbuffer/1.5e-3)} rwbuffer={(2*4.5e-6 + 7*1e-6)/rbuffer}

* supply and reference, ramped from 0, or with held=1 at their levels from the
* operating point for the settled amplitude
.param held=0
vcc vcc 0 PWL(0 {held*vdd} 200p {vdd})
iref 0 iref PWL(0 {held*355u} 200p 355u)
rref iref 0 100k

* tank
xline linep linen vcc tank_line
xbus linep linen tp tn bankp bankn varactorp varactorn bufferp buffern tank_bus
xpair tp tn tail 0 vco_pair

* band 7 load
xcbankp bankp lbankp cap_cmim w={wbank} l={wbank}
xrbankp lbankp 0 0 rsil w={rwbank} l=1u
xcbankn bankn lbankn cap_cmim w={wbank} l={wbank}
xrbankn lbankn 0 0 rsil w={rwbank} l=1u
xcvarp varactorp lvarp cap_cmim w={wvaractor} l={wvaractor}
xrvarp lvarp 0 0 rsil w={rwvaractor} l=1u
xcvarn varactorn lvarn cap_cmim w={wvaractor} l={wvaractor}
xrvarn lvarn 0 0 rsil w={rwvaractor} l=1u
xcbufp bufferp lbufp cap_cmim w={wbuffer} l={wbuffer}
xrbufp lbufp 0 0 rsil w={rwbuffer} l=1u
xcbufn buffern lbufn cap_cmim w={wbuffer} l={wbuffer}
xrbufn lbufn 0 0 rsil w={rwbuffer} l=1u

* tail mirror, 16 to 1
* The reference takes 355 uA to make up for the 17 bases that it feeds, which
* gives about 5.6 mA from the four legs of 4 emitters at tt, the DAC's code 2.
xqref iref iref 0 0 npn13G2 Nx=1
xqtail1 tail iref 0 0 npn13G2 Nx=4
xqtail2 tail iref 0 0 npn13G2 Nx=4
xqtail3 tail iref 0 0 npn13G2 Nx=4
xqtail4 tail iref 0 0 npn13G2 Nx=4

* tank noise
* a seeded current the size of the tank's thermal noise starts the
* oscillator the same way at every run
xkick tp tn startup_kick

* kick for the held run only, as in the core's start-up deck
ikickheld tp tn PULSE(0 {held*5m} 1p 0.5p 0.5p 1.5p 1)

.options reltol=1e-3 method=gear

.control
set num_threads=1
save v(tp) v(tn)
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 0.5p
let vd = v(tp) - v(tn)
wrdata startup.dat vd
destroy all

* settled amplitude, from 1 to 2 ns of the held run
alterparam held = 1
reset
tran 0.5p 2n 0 0.5p
let vd = v(tp) - v(tn)
wrdata steady.dat vd
.endc

.end
