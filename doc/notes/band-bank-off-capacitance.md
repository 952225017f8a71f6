# Bank unit keeps 63 % of its capacitance when off

The budget asks for 6.2 fF on and 3.1 fF off a side per unit, with Q of at least 8 at ss_hot. The unit cap (1.96 um square) gives 6.18 fF on at tt. Q of 8 at ss_hot needs about 11 um of minimum-length switch, and a 12 um switch (Q 9.7) was kept to leave room for layout. The switch then puts about 8 fF on each plate, mostly its gate overlap and fringe, so the unit reads 3.87 fF off at tt (2.30 fF step) instead of 3.1 fF. Raising the off plate bias from vctl/2 to 0.75 vctl moved the off capacitance by only 0.01 fF, which shows that the junction is not the main part.

The first cut biased the plates with rppd, whose 26 um long bodies added about 0.3 fF more to the off capacitance of a unit. The bias resistors are now rhigh, 4.6 um long. Three 4 um fingers gave the lowest off capacitance for the same Q (one finger 3.75 fF, fifteen fingers 3.84 fF, three 3.57 fF before the wire loads).

The miss is kept in the results of the bank block run. With 7 units the bank adds 27.1 fF a side at code 0 instead of 22 fF and moves 16.1 fF instead of 21.7 fF from code 0 to 7, which the tank budget has to absorb.

The figures come from the bank block run on the schematic (`python3 blocks/bank_run.py`, doc/blocks/bank.md). The finger and bias variants are not part of the block run, so they are not rerun with it.
