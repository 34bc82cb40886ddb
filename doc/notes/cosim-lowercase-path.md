# Sequencer lost under a folder with capitals

In a clone under a folder whose name has capitals, the `top` bench of `make` stopped with "no such crossing". ngspice lower-cases every string of a `d_cosim` model card, the `.vvp` path included, so Icarus reported "Unable to open input file" and the transient ran on without the sequencer.

The bench script now copies `build/rtl/loncaf_seq.vvp` into each run folder, and the decks name it as `loncaf_seq.vvp`, which lower-casing leaves as it is.
