* vco_top: baobab-tank, the 77 GHz VCO macro

.subckt vco_top vcc vccbuf vctl gnd vtune band2 band1 band0 tail1 tail0 iref outp outn

* tank
* the shorted line's far end is the centre tap, fed from vcc
xline tp tn vcc tank_line
xpair tp tn tail gnd vco_pair
xvaractor tp tn vtune vctl gnd varactor_pair
xbank tp tn band2 band1 band0 vctl gnd band_bank

* bias
xtail tail iref tail1 tail0 vctl gnd tail_dac

* output
xbuffer tp tn outp outn vccbuf gnd vco_buffer

.ends vco_top
