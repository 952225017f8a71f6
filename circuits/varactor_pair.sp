* varactor_pair: sg13_lv_pmos inversion-mode tuning pair of the baobab-tank VCO

.subckt varactor_pair tp tn vtune vbias gnd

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
* 2 kohm keeps the resistor's share of Q near 80 and lets the gate come back
* from the clamp level within about 2 ns of the supply ramp.
xbiasp vbias gatep gnd rppd w=0.5u l=3.85u
xbiasn vbias gaten gnd rppd w=0.5u l=3.85u

* gate clamps
* The supply ramp lifts each gate through its coupling cap by up to 1.6 V.
* A diode-connected npn13G2 holds it to one Vbe above ground and stays off at
* full swing. The kit's dpantenna was tried first and did not clamp, because
* its model carries about 290 kohm of series resistance at this size.
xclampp gatep gatep gnd gnd npn13G2 Nx=1
xclampn gaten gaten gnd gnd npn13G2 Nx=1

* reference filter
* 150 fF with the DAC's 1.8 kohm settles vbias in about 0.3 ns after the ramp
xfilter vbias gnd cap_cmim w=10u l=10u

.ends varactor_pair
