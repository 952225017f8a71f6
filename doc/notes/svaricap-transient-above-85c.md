# The kit's svaricap does not run in a transient above about 85 C

The accumulation-mode sg13_hv_svaricap was the first choice for the varactor in the kit's RF form. In AC at 77 GHz it tunes well at every corner (weaker half of the tune range 7.6 to 9.1 fF for Nx=4, Q 6 to 7 with our gate network). In a transient it stops at the first time point at 85 C and above with "Timestep too small; initial timepoint: trouble with d.xv.dsubw". The same 20 ps run passes at 27 C.

The cause is the model's well-to-substrate diode dsubw, which has vj = 0.1 V. ngspice's temperature update takes the junction potential below zero somewhere above 80 C, and the diode's charge is no longer defined. In the full VCO the same failure shows up on the pair's HBTs as "The temperature limiting function received NaN".

We can't change the kit's model, and every row must hold at ss_hot (125 C), so the svaricap was dropped for sg13_lv_pmos in inversion. The varactor block run keeps the svaricap as a rival row with its transient check, so a later kit that mends the diode shows up there.

Run: `python3 blocks/varactor_run.py` and single-device decks at 27, 85, 100, 110 and 125 C (schematic).
