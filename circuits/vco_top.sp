* vco_top: baobab-tank, the 77 GHz VCO macro

.subckt vco_top vcc vccbuf vctl gnd vtune band2 band1 band0 tail1 tail0 iref outp outn

* tank
* The shorted line's far end is the centre tap on vcc. The rails run from its
* open end past the bank, the pair, the varactor and the buffer in that order,
* so the pair sits at the middle of the tank's capacitance.
xline linep linen vcc tank_line
xbus linep linen tp tn bankp bankn varactorp varactorn bufferp buffern tank_bus
xpair tp tn tail gnd vco_pair
xbank bankp bankn band2 band1 band0 vctl gnd band_bank
xvaractor varactorp varactorn vtune vbias vcc vctl gnd varactor_pair

* bias
xtail tail vbias iref tail1 tail0 vcc vctl gnd tail_dac

* output
xbuffer bufferp buffern outp outn iref vccbuf gnd vco_buffer

.ends vco_top
