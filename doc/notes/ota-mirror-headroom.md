# OTA mirror headroom

The first cut of `loncaf_ota` used a low-voltage cascode in the input branch of each pmos mirror. At ff_hot the pfet_01v8_lvt threshold drops to about 0.24 V, so the diode VSG is only 0.4 V at 13 uA. That voltage must hold the mirror device and the input cascode in saturation with 50 mV each, and it cannot. The input cascode came out 100 mV short at ff_hot with 10 uA at the legs.

We now use a plain diode as the pmos input and keep the cascodes on every copy. The copies sit at a VSD of about vdsat plus 0.1 V while the diode sits at its VSG, so every copy delivers 9% less than the pair current at tt. The loss is common to both sides and both legs, so it does not disturb the leg match (the nmos mirrors, which set the match, keep their cascoded inputs). The pair must therefore give 198 uS rather than 180 uS. How it does so with a usable linear range is in ota-linearity.md. Since the copies moved to W 48 L 2 for matching (ota-offset-mismatch.md), the loss is 7% and the xm leg gives 182 uS at tt.

The cascode gates were first made by one narrow diode each. That diode is deep in strong inversion, so its voltage grew too fast with current, and at ss_hot on 1.69 times I_S the xp cascode went 40 mV into triode. Each gate is now made by a self-cascode pair: a cascode replica at the mirror current density on top of a narrow device in triode. The triode VSD follows vdsat of the mirror devices over corners and trim, so the mirror margin stays between 70 and 125 mV at the idle point on every corner. The two triode devices (XPCT, XNCT) are the only devices that the margin check leaves out.

All figures in this note are schematic, from the block benches `ota` and `ota_headroom` in `benches/blocks/loncaf_ota.toml`.
