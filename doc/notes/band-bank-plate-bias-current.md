# The bank's plate dividers drew 526 uA from vctl

Each plate sat on a divider of two 14 kohm rhigh resistors from the driver's bias node to ground, so every clear bit drew current all the time, 526 uA at code 0 at tt and 634 uA at ff_cold against a 100 uA allowance.

A clear bit now holds its bias node between a long-channel nmos follower from vctl and a pmos follower to ground (0.65 to 0.76 V over the corners), and each plate hangs from that node through one 7.8 kohm resistor with no path to ground. A set bit pulls the node to ground through a small nmos. vctl now supplies 3.8 uA at code 0 at tt and 7.5 uA at ff_cold.

Run: `python3 blocks/bank_run.py` (schematic, doc/blocks/bank.md).
