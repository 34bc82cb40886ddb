# Build and benches lost under a folder with a space

In a clean clone under "/tmp/CI Run/Loncaf Main", `make test` stopped three
times where a folder without a space had passed:

- Magic took the layout script's absolute path as two arguments and drew an
  empty cell, so `build/layout/loncaf_caps.gds` was never written.
- ngspice read `.include /tmp/CI Run/...` as the file `/tmp/CI`, so every
  command bench stopped at its trim search.
- The stock OpenROAD flow's Makefile includes `DESIGN_CONFIG` and lists the
  sources in make variables, which split at spaces, so the flow stopped with
  "PLATFORM variable not set".

The Makefile now names each Magic script relative to `build/layout`, where
Magic runs. The bench script and the supply deck quote every include path, and
`scripts/model_records.py` quotes its includes and gives `pre_osdi` its path in
single quotes (ngspice takes double quotes there as part of the name).
`flow/run.py` copies `flow/` and `rtl/` into a folder that it makes under
/tmp, runs the flow and the corner timing there, and then moves the flow's
work folder into the bench's run folder.

A clean-clone `.ci/run` of commit 4a7437f in that folder then passed (the run
named in the README). That commit copied the three files of the flow one by
one, and the `flow` bench was rerun alone in a folder with a space after the
copy took the whole folders. `make model-records` was not rerun after its
change.
