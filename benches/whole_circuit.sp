* baobab-tank whole circuit: the band search in Icarus through d_cosim, driving the macro through kit cells

.include circuits/vco_top.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tail code 2
.param ptail1=1 ptail0=0

* supplies
vcc vcc 0 {vdd}
vccbuf vccbuf 0 {vbuf}
vctl vctl 0 {vctl}

* tail code and tune, each through 1 kohm as in the tuning bench
* The tester moves the tune from 0.6 V to 0.2 V (tune_low) or 1.0 V (tune_high).
vtail1 tail1_drive 0 {ptail1*vctl}
rtail1 tail1_drive tail1 1k
vtail0 tail0_drive 0 {ptail0*vctl}
rtail0 tail0_drive tail0 1k
btune vtune_drive 0 v = 0.6 + 0.4 * (v(tune_high) - v(tune_low)) / {vctl}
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

* search clock (100 GHz, the RTL has no delays), reset and start
vclk clk 0 PULSE(0 {vctl} 5p 1p 1p 4p 10p)
vrst rst_n 0 PWL(0 0 20p 0 21p {vctl})
vstart start 0 PWL(0 0 30p 0 31p {vctl} 90p {vctl} 91p 0)

* into the logic
* XSPICE bridges default to 1 ns delays, so every bridge sets its own.
ain [clk rst_n start cmp valid] [dclk drst dstart dcmp dvalid] to_logic
apins [band2 band1 band0] [dcode2 dcode1 dcode0] to_logic
.model to_logic adc_bridge in_low={vctl/2} in_high={vctl/2} rise_delay=1p fall_delay=1p
aosc [%vd(xvco.tp xvco.tn)] [dosc] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* band search and frequency tester
acosim [dclk drst dstart dcmp dvalid dosc dcode2 dcode1 dcode0]
+ [dband2 dband1 dband0 ddone dtcmp dtvalid dtlow dthigh] logic
* The bank's plate bias creeps for several ns after a bit is cleared, so each code is given
* 2 ns before it is timed (the tester's settle_ps). On the schematic at tt the 0.6 V frequency
* still reads up to 0.27 GHz low then.
.model logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/search_cosim.vvp" "+settle_ps=2000" "+tune_settle_ps=400"]

* out of the logic
aout [dband2 dband1 dband0 dtcmp dtvalid] [search2 search1 search0 cmp_drive valid_drive] to_analog
.model to_analog dac_bridge out_low=0 out_high={vctl} t_rise=5p t_fall=5p
* Tune steps of 5 ps ended runs in a failed time step, so the tune moves in 50 ps.
atune [dtlow dthigh] [tune_low tune_high] to_tune
.model to_tune dac_bridge out_low=0 out_high={vctl} t_rise=50p t_fall=50p

* band pins, driven by kit cells on the control rail
xdrive2 band2 search2 vctl 0 sg13g2_buf_2
xdrive1 band1 search1 vctl 0 sg13g2_buf_2
xdrive0 band0 search0 vctl 0 sg13g2_buf_2

* tester answers, through 1 kohm into 10 fF
rcmp cmp_drive cmp 1k
ccmp cmp 0 10f
rvalid valid_drive valid 1k
cvalid valid 0 10f

.options reltol=1e-3 method=gear

.control
set num_threads=1
* XSPICE devices cut trtol to 1 unless xtrtol is set. We keep the other benches' 7,
* which also halves the run time.
set xtrtol=7
save v(xvco.tp) v(xvco.tn)
set wr_singlescale
set wr_vecnames
* The last window ends by about 10.4 ns at 62 GHz. The run stops at a fixed time because a
* stop on the tester's flag ended one run in a failed time step.
tran 0.1p 10.8n 0 0.1p
let vd = v(xvco.tp) - v(xvco.tn)
wrdata whole_circuit.dat vd
.endc

.end
