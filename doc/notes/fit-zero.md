# Right-half-plane zero in the fitted response

The `trim` bench fitted each code's response to a biquad times one real pole. The transistor responses also carry a zero in the right half-plane at 12 to 23 MHz (tt, codes 0 to 7), from the direct path through the follower's and the OTA's mirror capacitances. Left out, the fit pushed f0 up to make room for the zero's lag: at tt and code 3 it read 0.9665 MHz where the fit with the zero gives 0.9577 MHz, and over the eight codes it read 0.85 to 0.97% high (both fits on the same raw files of one `wake` run at tt, core extracted). The design review found 0.66 to 1.17% over the corners.

The fitted model now has one real zero, free to lie in either half-plane or at infinity. The rms fit error fell from 3.0e-3 to 3.3e-3 before to 2.7e-4 to 3.3e-4 of the passband gain on the same files. The fitter also refuses any fit worse than 5e-3, so a response of another form raises an error instead of giving an f0: a Butterworth response times a 3 MHz biquad of Q 2 fits with an error of 3.4e-2 and fails (`tests/test_response.py`).

With f0 read about 1% lower, the search at tt now picks code 4 (1.032 MHz) over code 3 (0.958 MHz).
