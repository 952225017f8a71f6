# The kit's RF form of sg13_lv_pmos turns the varactor around

Every figure of the varactor run comes from the kit's default model of sg13_lv_pmos (rfmode=0), which is quasi-static and has no gate, bulk or well resistance. With rfmode=1 the kit adds gate, bulk and well resistance and non-quasi-static charge. The accumulation and depletion charge must then reach the gate area through the n-well, and at 77 GHz it cannot. The same pair then rises from 8.72 fF at vtune 0.2 V to 10.08 fF at 1.0 V (tt), so frequency would fall with vtune, and Q at 0.6 V drops from 37 to 4.0.

This is not fixed in the block. If the RF form is the better picture of the device at 77 GHz, a p+ source and drain varactor in the n-well cannot tune this tank, and the choice of device has to be revisited. The comparison is a row of the varactor block run, so it is rerun with every change.

Both forms were simulated on the schematic in the varactor block run, which keeps the comparison as a row.
