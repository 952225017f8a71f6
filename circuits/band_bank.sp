* band_bank: 3-bit switched cap_cmim bank of the baobab-tank VCO

* One unit: a cap_cmim on each side and an sg13_lv_nmos between the bottom
* plates. The switch width is set by Q at ss_hot. Each side sees Ron/2 in
* series with its unit cap, and 12 um keeps that Q near 9.7, so the layout can
* still lose some before it falls to 8. Three fingers of 4 um give both plates
* the same junction, and minimum length keeps Ron times the plate capacitance
* lowest.
.subckt band_cell tp tn gate bias gnd
xtopp tp platep cap_cmim w=1.96u l=1.96u
xtopn tn platen cap_cmim w=1.96u l=1.96u
xswitch platep gate platen gnd sg13_lv_nmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u

* plate bias
* Each plate sits on a divider from the driver output to ground, so it rests
* at vctl/2 when the bit is clear and at 0 V when it is set. At vctl/2 the off
* gate sees about 0.8 V at full swing and the plate stays well above ground.
* The divider also sets how fast an off plate recovers from the kick of the
* vcc ramp, which is why it is as low as 14 kohm (about 40 uA a plate).
xbiasp bias platep gnd rhigh w=0.5u l=4.6u
xpullp platep gnd gnd rhigh w=0.5u l=4.6u
xbiasn bias platen gnd rhigh w=0.5u l=4.6u
xpulln platen gnd gnd rhigh w=0.5u l=4.6u

* The vcc ramp lifts every plate by about 0.6 V. With the divider alone a set
* bit took 0.8 ns to pull its plates back under the gate, so each plate also
* gets a small clamp to ground driven by the switch gate.
xclampp platep gate gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclampn platen gate gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

cwirep platep gnd 0.3f $ wire load
cwiren platen gnd 0.3f $ wire load
cwiretp tp gnd 0.2f $ wire load
cwiretn tn gnd 0.2f $ wire load
.ends band_cell

* Bit driver on vctl. The first inverter gives the plate bias (high when the
* bit is clear) and the second the switch gate. Both are sized for bit 2 and
* used unchanged on the smaller bits. The first pmos carries the plate
* dividers of four units (about 0.3 mA at ff_cold), and the second charges
* four switch gates fast enough for the clamps to act within the ramp.
.subckt band_driver band gate bias vctl gnd
xpbias bias band vctl vctl sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnbias bias band gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgate gate bias vctl vctl sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xngate gate bias gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

cwiregate gate gnd 1f $ wire load
.ends band_driver

.subckt band_bank tp tn band2 band1 band0 vctl gnd
* fixed offset
* The corners spread the band ranges over 9 %, from ss_hot (lowest) to
* ff_cold (highest). 2.1 fF a side moves every band down 0.9 %, which leaves
* about 150 MHz of coverage at both ends. 1.15 um square is the smallest
* cap_cmim that meets the 1.3 um2 area rule.
xfixedp tp gnd cap_cmim w=1.15u l=1.15u
xfixedn tn gnd cap_cmim w=1.15u l=1.15u

* bit 0
xdriver0 band0 gate0 bias0 vctl gnd band_driver
xcell0 tp tn gate0 bias0 gnd band_cell

* bit 1
xdriver1 band1 gate1 bias1 vctl gnd band_driver
xcell1a tp tn gate1 bias1 gnd band_cell
xcell1b tp tn gate1 bias1 gnd band_cell

* bit 2
xdriver2 band2 gate2 bias2 vctl gnd band_driver
xcell2a tp tn gate2 bias2 gnd band_cell
xcell2b tp tn gate2 bias2 gnd band_cell
xcell2c tp tn gate2 bias2 gnd band_cell
xcell2d tp tn gate2 bias2 gnd band_cell
.ends band_bank
