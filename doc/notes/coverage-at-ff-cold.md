# Coverage missed at ff_cold by 444 MHz

The first full run of the tuning bench on the schematic met coverage at tt (2337 MHz), ss_hot (1014 MHz) and ss_cold (2533 MHz), but not at ff_cold, where band 7 at 0.2 V tune still ran at 77.44 GHz. The band ranges move by about 9 % between the corners, lowest at ss_hot and highest at ff_cold, because the cap_cmim, the HBT junctions and the varactor all shift together. The two ends that matter are ss_hot band 0 at 1.0 V (83.01 GHz, which must reach 82 GHz) and ff_cold band 7 at 0.2 V (77.44 GHz, which must reach 77 GHz). Their ratio, 1.072, is above the 1.065 that 77 to 82 GHz needs, so the whole range was only placed too high by about 0.6 %.

We added a fixed cap_cmim of 1.15 um square (about 2.1 fF) from each tank side to ground in the band bank. It moves every band down by about 0.9 %. In the trial runs (signoff sim, tuning at ff_cold and at ss_hot, schematic) coverage came out at 148 MHz at ff_cold and 155 MHz at ss_hot, with the smaller 1.14 um square that the 1.3 um2 area rule of the MIM does not allow. With the 1.15 um cap that was kept, the sign-off run of 2026-12-22 (schematic) gives 152 MHz at ff_cold and 140 MHz at ss_hot.

The margin at both ends is under 0.2 %. The mismatch samples at ff_cold, which no row judges, spread the coverage from -247 to 56 MHz in the trial run, so the drawn core will need more tuning range rather than a different offset.
