* varactor_pair: sg13_lv_pmos inversion-mode tuning pair of the baobab-tank VCO

.subckt varactor_pair tp tn vtune vbias vcc vctl gnd

* coupling caps
* About twelve times the varactor's largest capacitance, so the tank keeps
* most of the device's ratio. 48 by 12 um keeps the drawn cell 13.4 um long
* along the tank rails.
xcouplep tp gatep cap_cmim w=48u l=12u
xcouplen tn gaten cap_cmim w=48u l=12u

* varactors
* Source, drain and n-well sit on vtune and the gate near ground, so vtune
* takes the channel from depletion (0.2 V) into strong inversion (1.0 V) and
* the frequency falls as vtune rises. In the kit's RF form a cell of three
* 1 um fingers keeps a Q near 8 at 77 GHz, where one cell of many fingers
* falls to 2. The 12 cells a side are set by the weaker half of the C-V,
* about 0.38 fF a cell at ff_cold and ss_cold, against the bank step, and by
* the tank's Rp, which more cells pull below what starts the pair at ss_hot.
xvarp1 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn1 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp2 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn2 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp3 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn3 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp4 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn4 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp5 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn5 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp6 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn6 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp7 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn7 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp8 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn8 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp9 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn9 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp10 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn10 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp11 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn11 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarp12 vtune gatep vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1
xvarn12 vtune gaten vtune vtune sg13_lv_pmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u rfmode=1

* gate bias
* The start-up sinks below carry the ramp's charge off the gates, so the
* resistor is sized for Q alone. 6 kohm, two 3 kohm pieces in series, takes
* about 1 % of the tank's loss at code 7 and ss_hot, which pays for the
* sinks' own loss.
xbiasp1 vbias biasp gnd rppd w=0.5u l=5.75u
xbiasp2 biasp gatep gnd rppd w=0.5u l=5.75u
xbiasn1 vbias biasn gnd rppd w=0.5u l=5.75u
xbiasn2 biasn gaten gnd rppd w=0.5u l=5.75u

* gate clamps
* The supply ramp lifts each gate through its coupling cap by up to 1.6 V.
* A diode-connected npn13G2 holds it to one Vbe above ground and stays off at
* full swing. The kit's dpantenna was tried first and did not clamp, because
* its model carries about 290 kohm of series resistance at this size.
xclampp gatep gatep gnd gnd npn13G2 Nx=1
xclampn gaten gaten gnd gnd npn13G2 Nx=1

* start-up sinks
* The supply ramp leaves each gate one Vbe up behind its coupling cap, about
* 1 pF in all, and the bias resistor alone would take several ns to bring it
* back, with the swing about 15 % high meanwhile at ss_hot. Each sink pulls
* its gate toward ground until about 1 ns after the ramp, and vbias follows
* through the bias resistors. 4 um leaves the gates within about 60 mV of
* their held level at ss_hot when the pulse ends. L=0.2 um keeps the sink off
* when the gate swings below ground, which a 0.13 um device did not at
* ff_cold.
xsinkp gatep start gnd gnd sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u rfmode=1
xsinkn gaten start gnd gnd sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u rfmode=1

* start-up pulse
* An inverter on vctl drives the sinks while its input, a divider of vcc,
* charges through about 8 kohm and 100 fF. The divider keeps that node under
* 1.2 V, so no oxide of the inverter sees the full vcc. The pulse starts with
* the ramp of vcc. vctl sets its height and must be up by then.
xrtop vcc delay gnd rppd w=0.5u l=24.2u
xrbottom delay gnd gnd rppd w=0.5u l=41.4u
xdelay delay gnd cap_cmim w=8u l=8u
xstartp start delay vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstartn start delay gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference filter
* 150 fF against the DAC's 1.8 kohm, a time constant of 0.27 ns
xfilter vbias gnd cap_cmim w=10u l=10u

.ends varactor_pair
