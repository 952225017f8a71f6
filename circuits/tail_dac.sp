* tail_dac: 2-bit npn13G2 tail-current mirror DAC from the reference current

.subckt tail_dac out vbias iref tail1 tail0 vcc vctl gnd

* reference diode
* Nx=1 at 200 uA keeps the iref node to 15 unit emitters in all (start-up)
xqref iref iref eref gnd npn13G2 Nx=1
* 600 ohm sets 120 mV of degeneration at 200 uA
xrref eref gnd gnd rppd w=2u l=4.36u

* The leg resistors are about 0.6 times those that would copy the reference's
* 200 uA an emitter, so the legs run near 470 uA an emitter at tt: code 2 about
* 5.6 mA and code 3 about 6.6 mA (12.2 mW of core power at tt). The pair needs
* that much at ss_hot, where its tank is weakest.

* base leg, always on: 8 emitters
xqb1 out iref eb1 gnd npn13G2 Nx=4
xrb1 eb1 gnd gnd rppd w=8.4u l=1.06u
xqb2 out iref eb2 gnd npn13G2 Nx=4
xrb2 eb2 gnd gnd rppd w=8.4u l=1.06u

* bit 0 leg: 2 emitters
xq0 out base0 e0 gnd npn13G2 Nx=2
xr0 e0 gnd gnd rppd w=4.2u l=1.06u

* bit 1 leg: 4 emitters
xq1 out base1 e1 gnd npn13G2 Nx=4
xr1 e1 gnd gnd rppd w=8.4u l=1.06u

* base-line switches
* the base line sits near 1 V, too high for an nmos pass device on vctl,
* so a pmos passes it and an nmos clamps the idle leg's base to ground
xinv0n tail0b tail0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv0p tail0b tail0 vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass0 base0 tail0b iref vctl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xclamp0 base0 tail0b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xinv1n tail1b tail1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p tail1b tail1 vctl vctl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpass1 base1 tail1b iref vctl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xclamp1 base1 tail1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* varactor reference
* A part of iref, mirrored up to vcc and back down into a resistor, sets vbias
* near 90 mV. There the weaker half of the varactor's C-V is the same at
* ss_cold and ff_cold, where the pmos threshold sits at its two ends. It is a
* current times a kit resistor, so vcc and vctl do not move it.
xqbias pbias iref ebias gnd npn13G2 Nx=1
* 3.1 kohm takes the reference's 120 mV plus Vt ln(4) at 50 uA
xrbias ebias gnd gnd rppd w=1u l=11.5u
* The mirror is thin oxide, because a thick-oxide diode needed 1.3 V at ss_hot
* and put the bias leg deep into saturation. 4 um puts the gate 0.8 to 1.0 V
* under vcc. At 10 um it sat only 0.53 V under vcc at ff_cold, and the output
* device's gate to drain reached 1.34 V when the varactor's start-up sinks pull
* vbias toward ground. 1 um length keeps the output current steady against vcc.
xpdiode pbias pbias vcc vcc sg13_lv_pmos w=4u l=1u ng=2
+ as=0.68p ad=0.68p ps=6.68u pd=6.68u
xpmirror vbias pbias vcc vcc sg13_lv_pmos w=4u l=1u ng=2
+ as=0.68p ad=0.68p ps=6.68u pd=6.68u
xrvbias vbias gnd gnd rppd w=0.5u l=3.45u

.ends tail_dac
