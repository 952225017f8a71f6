* vco_buffer: differential emitter follower into 50 ohm a side

.subckt vco_buffer tp tn outp outn iref vccbuf gnd

* input coupling
* The bases are AC-coupled and biased from vccbuf, so that vcc and vccbuf can
* sit at opposite ends of their range without forward-biasing the followers'
* base-collector junctions. 200 fF is about twenty-five times the input capacitance.
xcinp tp bp cap_cmim w=11.5u l=11.5u
xcinn tn bn cap_cmim w=11.5u l=11.5u
* 3 kohm drops about 20 mV of base current at tt and loads the tank far less than Rp
xrbasep vccbuf bp gnd rppd w=0.5u l=5.8u
xrbasen vccbuf bn gnd rppd w=0.5u l=5.8u

* followers
* The input capacitance of a follower at 77 GHz is its Cbc plus about tau_f over
* the emitter load, whatever its size, so the smallest device that carries the
* current is used. Nx=2 at 3.6 mA (1.8 mA an emitter) reads 7.9 fF a side at tt.
xqfp vccbuf bp ep gnd npn13G2 Nx=2
xqfn vccbuf bn en gnd npn13G2 Nx=2

* sink bias
* A copy of the tail's reference diode with two emitters and half its 600 ohm
* draws 400 uA from iref. Short pmos devices keep the mirror's gate charge small,
* so the sinks follow iref within about 0.2 ns of the supply ramp.
xqcopy pref iref ecopy gnd npn13G2 Nx=2
xrcopy ecopy gnd gnd rppd w=4u l=4.36u
* 0.25 um length halves the output conductance of 0.13 um against vccbuf
xpdiode pref pref vccbuf vccbuf sg13_lv_pmos w=11.6u l=0.25u ng=8
+ as=1.972p ad=1.972p ps=22.32u pd=22.32u
* 2.24 times the diode puts 0.9 mA into qbias
xpmirror bias pref vccbuf vccbuf sg13_lv_pmos w=26u l=0.25u ng=18
+ as=4.42p ad=4.42p ps=50.12u pd=50.12u
* The gate charge couples pref up with vccbuf and holds the mirror off until the
* copy pulls it down. 60 fF to ground leaves pref near its final value at the
* end of the ramp instead. More overshoots the sinks at ff_cold.
xcgate pref gnd cap_cmim w=6.3u l=6.3u
xqbias bias bias gnd gnd npn13G2 Nx=1

* sinks
* four emitters each at the diode's 0.9 mA an emitter, 3.6 mA a side
xqsp ep bias gnd gnd npn13G2 Nx=4
xqsn en bias gnd gnd npn13G2 Nx=4

* DC blocks, 200 fF is 10 ohm at 77 GHz
xcblkp ep mp cap_cmim w=11.5u l=11.5u
xcblkn en mn cap_cmim w=11.5u l=11.5u

* matching
* The series line and the shorted stub at the pad step the 50 ohm load down
* at the emitter for voltage gain. Longer lines raised the gain only with more
* input capacitance. Both come from the line module.
xlinep mp outp gnd buffer_series_line
xlinen mn outn gnd buffer_series_line
xstubp outp gnd buffer_shunt_stub
xstubn outn gnd buffer_shunt_stub

* wire load, kept while the buffer stays schematic
cwire_ep ep gnd 3f
cwire_en en gnd 3f

.ends vco_buffer
