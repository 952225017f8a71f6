* band_bank: 3-bit switched cap_cmim bank of the baobab-tank VCO

* One unit: a cap_cmim on each side and an sg13_lv_nmos between the bottom
* plates. The switch and the two plate clamps carry the tank's signal, so they
* are simulated in the kit's RF form and drawn as rfnmos cells. The cap and the
* switch are sized from the tank budget, with six fingers of 4.5 um at minimum
* length. The switch is drawn as two mirrored halves of three fingers, which
* gives each plate one outer (0.35 um) and one inner (0.39 um) strip a half,
* so both plates see the same junction.
.subckt band_cell tp tn gate bias gnd
xtopp tp platep cap_cmim w=2.94u l=2.94u
xtopn tn platen cap_cmim w=2.94u l=2.94u
xswitch platep gate platen gnd sg13_lv_nmos w=27u l=0.13u ng=6 rfmode=1
+ as=6.66p ad=6.66p ps=38.96u pd=38.96u

* plate bias
* Each plate hangs from the driver's bias node through 7.8 kohm, with no path
* to ground, so a clear bit draws no current through its plates. The resistor
* sets how fast an off plate comes back after the vcc ramp lifts it, and its
* loss sets the off-state Q (about 45).
xbiasp bias platep gnd rhigh w=0.5u l=2.3u
xbiasn bias platen gnd rhigh w=0.5u l=2.3u

* The vcc ramp lifts every plate by about 0.9 V, and a set bit must pull its
* plates back to ground within the ramp's settling time. The clamps do that,
* and in the on state they add to the switch, since each clamp is half a switch
* to the virtual ground. The larger unit puts more charge on each plate, so
* the clamps are 2 um, which settles bit 2 in 259 ps at ss_cold against 371 ps
* with 1 um.
xclampp platep gate gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclampn platen gate gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends band_cell

* Bit driver on vctl. The first inverter gives clear (high when the bit is
* clear) and the second the switch gate, sized for bit 2 and used unchanged on
* the smaller bits. The second charges four switch gates fast enough for the
* clamps to act within the ramp.
.subckt band_driver band gate bias vctl gnd
xpclear clear band vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclear clear band gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpgate gate clear vctl vctl sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
xngate gate clear gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

* off-state plate level
* A clear bit holds bias between an nmos follower from vctl and a pmos
* follower to ground, at 0.65 to 0.76 V over the corners. Both followers
* conduct a little there (0.8 to 5 uA a bit), and the pmos sinks hard when the
* ramp kicks the plates upwards. Long channels keep that shoot-through current
* small. The plate level leaves the off gate about 1 V across its oxide at full
* swing and keeps the plates well above ground. A set bit pulls bias to ground
* through xreset, so the resistors do not fight the clamps.
xsource vctl clear bias gnd sg13_lv_nmos w=0.3u l=1u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink gnd gnd bias vctl sg13_lv_pmos w=0.3u l=1u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset bias gate gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends band_driver

.subckt band_bank tp tn band2 band1 band0 vctl gnd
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
