# Photodiode model dark current

The first photodiode bench model used the kit's n+ antenna diode (dantenna, 5.23 um square for 20 fF at 1.0 V). A DC sweep at tt gave a reverse current of 41 pA at 0.2 V and 76 pA at 1.0 V, and 310 pA at fast, which would discharge a 22 fF sense node by 220 mV in a 64 us exposure at tt. The current comes from the model's soft-breakdown term (bv 11.64 V with nbv 48.9), which reaches down to low bias. The saturation current alone gives about 17 fA at 85 C.

We replaced it with the kit's p+/n-well antenna diode (dpantenna, 5.6 um square) with its n-well on the sense node. Its breakdown term is sharp (nbv 11.85), so it leaks 3 fA at 27 C and 10 fA at 85 C, with 20.0 fF at 1.0 V and 27 C. The bench model is therefore not the n+ junction that the plan names, and the pending list says so.

The figures in this note come from plain ngspice runs of the kit's diode models alone (a DC sweep and an .ac run at 1 MHz, gmin 1e-15), outside CI.
