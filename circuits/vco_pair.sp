* vco_pair: npn13G2 cross-coupled negative-resistance pair

.subckt vco_pair cp cn e gnd

* core devices
* Nx=3 runs about 2.9 mA a device at code 2, near 1 mA an emitter and close to
* peak fT. With Nx=2 the pair did not start at ss_hot, where the tank's Q is
* lowest.
xq1 cp cn e gnd npn13G2 Nx=3
xq2 cn cp e gnd npn13G2 Nx=3

.ends vco_pair
