* vco_pair: npn13G2 cross-coupled negative-resistance pair

.subckt vco_pair cp cn e gnd

* core devices
* Nx=2 runs 1.8 mA a device near 0.9 mA an emitter, close to peak fT,
* and keeps the pair near the 38 fF a side of the capacitance budget
xq1 cp cn e gnd npn13G2 Nx=2
xq2 cn cp e gnd npn13G2 Nx=2

* wire load, removed once the pair is drawn
* collector and base wiring to the tank rails, each side
cwire_cp cp gnd 2f
cwire_cn cn gnd 2f
* emitter node to the tail
cwire_e e gnd 1f

.ends vco_pair
