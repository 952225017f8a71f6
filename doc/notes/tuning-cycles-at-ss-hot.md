# Too few cycles at the lowest band of ss_hot

Once the fixed offset cap had moved every band down, band 7 at 0.2 V tune ran at 68.9 GHz at ss_hot. The frequency was counted from rising crossings over the second half of the 0.6 ns record, which held 20.7 periods but only 19 whole cycles between its first and last crossing, so the tuning post script refused the point and the run gave no figures at that corner.

A tuning point starts from an initial condition near its settled swing. At that point the period is settled to 0.01 ps (of 14.48 ps) by 0.2 ns, and the envelope is within 1.5 % of its final value by 0.24 ns. The window is now the last 60 % of the record, from 0.24 ns, which keeps 20 whole cycles down to about 60 GHz without a longer transient. A test at 66.7 GHz fails with the old window and passes with the new one.

The figures come from the schematic, in the tuning bench at ss_hot of the sign-off run of 2026-12-22.
