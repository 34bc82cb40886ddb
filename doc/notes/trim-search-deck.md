# Trim search deck

The first trim deck set the trim pins in its control section with
`alter vtrim0 dc = $&vsup`, taking the supply from an operating point. Under the
project's ngspice settings the variable was not found and every corner failed.
The deck now changes the code with `alterparam trim_bN=...` and `reset`, so the
pins follow `{vdd}` at every corner, and the search starts from code 0.

The first raw-file reader took the axis from spicelib's `get_axis()`, which
finds none in ngspice's AC files (`frequency grid=3`). The reader now takes the
first trace and checks that it is time or frequency, and the unit tests read a
raw file that ngspice writes for an analytic biquad.
