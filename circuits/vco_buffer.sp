* vco_buffer: differential emitter follower into 50 ohm a side

.subckt vco_buffer tp tn outp outn iref vccbuf gnd

* input coupling
* The bases are AC-coupled and biased from vccbuf, so that vcc and vccbuf can
* sit at opposite ends of their range without forward-biasing the followers'
* base-collector junctions. 200 fF is about eighteen times the input capacitance.
xcinp tp bp cap_cmim w=11.5u l=11.5u
xcinn tn bn cap_cmim w=11.5u l=11.5u
* 3 kohm drops about 40 mV of base current and loads the tank far less than Rp
xrbasep vccbuf bp gnd rppd w=0.5u l=5.8u
xrbasen vccbuf bn gnd rppd w=0.5u l=5.8u

* followers
* Nx=4 carries 7 mA at 1.75 mA an emitter, under the knee current, with
* about 11 fF of input capacitance once bootstrapped
xqfp vccbuf bp ep gnd npn13G2 Nx=4
xqfn vccbuf bn en gnd npn13G2 Nx=4

* sink bias
* A copy of the tail's reference diode, with the same 600 ohm, draws 200 uA
* from iref, and the sinks hold their current over process, temperature and
* vccbuf. Fed by a resistor from vccbuf, the buffer drew 12.5 to 20.0 mA over
* the corners and vccbuf's range; this mirror keeps it within 15.4 to 17.1 mA.
xqcopy pref iref ecopy gnd npn13G2 Nx=1
xrcopy ecopy gnd gnd rppd w=2u l=4.36u
* 5 um fingers at 0.5 um length keep the diode about 0.3 V over threshold
xpdiode pref pref vccbuf vccbuf sg13_lv_pmos w=40u l=0.5u ng=8
+ as=6.8p ad=6.8p ps=50.72u pd=50.72u
xpmirror bias pref vccbuf vccbuf sg13_lv_pmos w=350u l=0.5u ng=70
+ as=59.5p ad=59.5p ps=443.8u pd=443.8u
xqbias bias bias gnd gnd npn13G2 Nx=1
xcbias bias gnd cap_cmim w=8u l=8u

* sinks, 4 emitters each for 7 mA from the 1.75 mA diode
xqsp ep bias gnd gnd npn13G2 Nx=4
xqsn en bias gnd gnd npn13G2 Nx=4

* DC blocks, 200 fF is 10 ohm at 77 GHz against the 50 ohm load
xcblkp ep mp cap_cmim w=11.5u l=11.5u
xcblkn en mn cap_cmim w=11.5u l=11.5u

* matching
* a series line and a shorted shunt stub take up the follower's output
* capacitance; both come from the line module
xlinep mp outp gnd buffer_series_line
xlinen mn outn gnd buffer_series_line
xstubp outp gnd buffer_shunt_stub
xstubn outn gnd buffer_shunt_stub

* wire load, kept while the buffer stays schematic
cwire_ep ep gnd 3f
cwire_en en gnd 3f

.ends vco_buffer
