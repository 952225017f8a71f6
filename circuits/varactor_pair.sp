* varactor_pair: sg13_lv_pmos tuning varactors of the baobab-tank VCO

.subckt varactor_pair tp tn vtune vctl gnd
* coupling caps
xcouplep tp gatep cap_cmim w=9.6u l=9.6u
xcouplen tn gaten cap_cmim w=9.6u l=9.6u

* varactors
* Source, drain and n-well sit on vtune, so the device only sees its gate to
* well voltage and stays in depletion below the flat band (+0.89 V). We use
* 1 um fingers, not the minimum length. At 0.13 um the overlap and fringe
* capacitance hide the depletion change between vtune 0.6 and 1.0 V, which
* came out under 0.3 fF at any width. The width and the coupling caps are set
* by that weaker half, which is 3.8 fF a side at ss_cold, the worst corner.
xvarp vtune gatep vtune vtune sg13_lv_pmos w=8u l=1u ng=8
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u
xvarn vtune gaten vtune vtune sg13_lv_pmos w=8u l=1u ng=8
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u

* gate bias
* The divider puts the gates at 0.96 vctl. Higher would push the oxide past
* 1.25 V at ff_cold and vtune 0.2 V, and lower would move the weaker half of
* the C-V (vtune 0.6 to 1.0 V) further into the flat part of depletion.
xdivtop vctl vgate gnd rppd w=0.5u l=1.8u
xdivbottom vgate gnd gnd rppd w=0.5u l=46u
* 2 kohm on each gate keeps Q above 25 over the tune range. Less would speed
* the gates up after the supply ramp, at the cost of Q.
xbiasp vgate gatep gnd rppd w=0.5u l=3.6u
xbiasn vgate gaten gnd rppd w=0.5u l=3.6u

cwiregp gatep gnd 1f $ wire load
cwiregn gaten gnd 1f $ wire load
cwiretp tp gnd 0.3f $ wire load
cwiretn tn gnd 0.3f $ wire load
.ends varactor_pair
