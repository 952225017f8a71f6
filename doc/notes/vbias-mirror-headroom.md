# The varactor reference's thick-oxide mirror ran out of headroom at ss_hot

vbias was first made by an npn13G2 leg mirrored from iref into a diode of sg13_hv_pmos on vcc, and a second sg13_hv_pmos mirrored the current into an rppd to ground. At ss_hot the thick-oxide diode needed 1.32 V of gate drive at 150 uA, so its drain sat at 0.39 V and the npn leg under it was deep in saturation. The tuning runs at ss_hot then stopped at the first time point.

The mirror is now sg13_lv_pmos of 10 um by 1 um, whose gate sits 0.6 to 0.8 V under vcc, and the leg runs 50 uA. No oxide of the mirror sees more than about 1.1 V, which the stress bench checks.

Run: `signoff sim` of the tuning bench at ss_hot, and an operating point of the same deck (schematic).
