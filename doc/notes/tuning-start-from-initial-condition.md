# Tuning points would not start from a forced initial condition

The first tuning runs set `.ic` on the two tank nodes with `uic` to start near the settled swing. Every run stopped at its first time point with "timestep too small" in the pair. With `uic` every node that is not named starts at 0 V, so the pair's emitters sat 1.8 V below their bases. Without `uic` the same `.ic` forced 0.3 V across the line's DC short and put 177 mA through the ladder.

The benches now start from the operating point and put a 10 mA, 2 ps differential current pulse across the tank. That leaves about 0.5 V across it, close to the settled swing, and the pulse is gone before the window that is measured.

The failures were seen in the first tuning runs of the schematic at tt (`signoff sim signoff/baobab_tank.toml tuning --corner tt`).
