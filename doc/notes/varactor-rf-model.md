# The kit's RF form of sg13_lv_pmos turns the varactor around

Every figure of the varactor run comes from the kit's default model of sg13_lv_pmos (rfmode=0), which is quasi-static and has no gate, bulk or well resistance. With rfmode=1 the kit adds gate, bulk and well resistance and non-quasi-static charge. The accumulation and depletion charge must then reach the gate area through the n-well, and at 77 GHz it cannot. The same pair then rises from 8.72 fF at vtune 0.2 V to 10.08 fF at 1.0 V (tt), so frequency would fall with vtune, and Q at 0.6 V drops from 37 to 4.0.

The fix was a change of device. Every MOS on the tank now runs in the RF form, and the varactor is sg13_lv_pmos in inversion, which does tune at 77 GHz in that form (doc/notes/svaricap-transient-above-85c.md says why the kit's svaricap was not taken). The first cut's pair, in both forms, stays a row of the varactor block run.

Both forms were simulated on the schematic in the varactor block run, which keeps the comparison as a row.
