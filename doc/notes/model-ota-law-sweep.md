# OTA law by a ramp, not a DC sweep

The first `model` bench took the OTA's large-signal law from a DC sweep of z (0.5 V in 2 mV steps) in the block deck, which holds three copies of the extracted core. Every point fell back to gmin stepping and 50 points took four minutes at tt. The law now comes from a transient of one copy with f held and z ramped over plus and minus 0.25 V in 40 us, slow against every pole of the core. That run takes about 10 s, and the bench about 40 s at every corner.
