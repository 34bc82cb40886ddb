# Model Q and the mirror poles

The block runs of the `model` bench give Rf, gm, C1 and C2 of the extracted core at the searched code. By hand, sqrt(gm/(Rf C1 C2)) with the source's 2 pF added to C1 lands within 0.2% of the fitted transistor f0 at every corner (0.967 against 0.966 MHz at tt). Q by hand, sqrt(Rf gm C1/C2), comes out 7 to 11% low (0.708 against 0.776 at tt, 0.728 against 0.822 at ff_hot), and the first model, a plain biquad with these four values, gave Q 0.701 at tt while its f0 was 0.3% off.

The cause is excess phase in the loop. At 1 MHz the follower's z copy lags by 3.8 degrees and the OTA's x- leg by 4.2 degrees at tt, from the low-voltage cascode mirrors. Eight degrees of lag near f0 raise Q and barely move f0. This is also why the sizing from Q = 0.72 by hand gives a transistor Q near 0.78.

The model now carries one pole in the follower's copy and one in the OTA's legs, each set from the phase that the block run shows at 1 MHz (about 10.5 and 11.7 ns at tt). Q of the model then agrees within 0.6% at all five corners and f0 within 0.6% (model bench, extracted core).

With the fit's real zero (`fit-zero.md`) the transistor f0 reads about 1% lower, so in the clean-clone CI run of 2026-12-25 (every block extracted) the hand f0 is 0.9 to 1.3% high, and Q by hand is still 7 to 11% low (0.710 against 0.778 at tt, 0.735 against 0.827 at ff_hot).
