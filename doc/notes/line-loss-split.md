# Tank ladder with all its loss in series R read half the Q

The closed form Zc tanh(gamma l) assumes a real Zc. With the whole attenuation put into series R, Zc turned complex and the shorted ladder's Q fell to about beta/(2 alpha), under 15 against the 20 it was fitted for. The attenuation at 77 GHz is now split evenly between series R and shunt G (R/L = G/C), which keeps Zc real, and a test keeps the all-in-R ladder failing.

A ladder of fixed R and G cannot follow the sqrt(f) loss either. Fitted at 77 GHz, its Q is 19.4 at 73.8 GHz and 21.6 at 85.6 GHz, against 19.6 and 20.8 from the closed form, so the top band is slightly optimistic for start-up and amplitude. This is stated in the ladder file's header.

The Q figures come from the line module (`python3 -m tankline table`), whose ladder columns are the written ladder's own cascade. No transistor simulation is involved.
