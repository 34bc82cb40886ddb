# Flow hung in its final report

The first run of the stock flow on `loncaf_seq` routed clean, then stayed in
the final report step for more than ten minutes with almost no CPU time, after
`[ERROR GUI-0111] Timing pin clkload0/X has a null net`. The clock tree builder
had added one dummy load (`clkload0`, a clkbuf_1 with an open output) to the
tree of the gated clock. The report's worst-path image stops on that open
pin, and the offscreen window that draws the images then waits for input.

`CTS_ARGS` in `flow/config.mk` now keeps the stock arguments and adds
`-dont_use_dummy_load`. The whole flow finishes in about a minute, and the
flow bench fails if it runs longer than 900 s.

Seen in a scratch run of `make -C $FLOW_HOME` with `flow/config.mk`, before
the flow bench existed.
