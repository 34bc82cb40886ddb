// Behavioural wake-up of the Loncaf analog core, as the sequencer sees it.
// The output is normalised to a final value of 1 and held at 0 while the bias
// is off or the clamps are closed. After a release it settles exponentially and
// enters its 1% band SETTLE_TIME later, but only if bias and replica have
// precharged the capacitors for PRECHARGE_TIME first. An early release leaves
// the output outside its band until the next power-down.
`timescale 1ns / 1ps

module loncaf_core_model #(
    // bias and replica settling ahead of the release
    parameter real PRECHARGE_TIME = 2000.0,
    // Release to 1% band at the slowest corner. In the transistor wake bench pd
    // falls at 1.5 us on a rising edge of the 10 MHz clock, so the gated clock
    // gives its first edge as pd falls. bias_en follows 2 edges later, clamp
    // falls 24 edges after pd (2.40 us) and ready 42 edges after it (4.20 us, as
    // that bench measures). Its output entered the 1% band 3.93 us after the
    // fall of pd at ff_hot, which leaves 3.93 - 2.40 = 1.53 us after the release.
    parameter real SETTLE_TIME = 1530.0,
    // output refresh step
    parameter real STEP = 10.0
) (
    input  logic bias_en,
    input  logic rep_en,
    input  logic clamp,
    output real  out,
    output logic in_band
);

    localparam real BAND = 0.01;
    localparam real TAU = SETTLE_TIME / $ln(1.0 / BAND);

    logic precharging = 1'b0;
    logic released = 1'b0;
    logic lost = 1'b0;
    realtime precharge_start = 0.0;
    realtime release_time = 0.0;

    initial begin
        out = 0.0;
        in_band = 1'b0;
    end

    task automatic update;
        if (!bias_en || !released) out = 0.0;
        else if (lost) out = 0.5;
        else out = 1.0 - $exp(-($realtime - release_time) / TAU);
        in_band = (out >= 1.0 - BAND) && (out <= 1.0 + BAND);
    endtask

    // precharge and release
    always @(bias_en or rep_en or clamp) begin
        if (bias_en !== 1'b1) begin
            precharging = 1'b0;
            released = 1'b0;
            lost = 1'b0;
        end else if (clamp !== 1'b0) begin
            // The clamps short the capacitors to the replica outputs, which are
            // pulled to ground while the replica is off, so its precharge
            // starts over whenever it turns on.
            released = 1'b0;
            lost = 1'b0;
            if (rep_en !== 1'b1) precharging = 1'b0;
            else if (!precharging) begin
                precharging = 1'b1;
                precharge_start = $realtime;
            end
        end else if (!released) begin
            released = 1'b1;
            release_time = $realtime;
            lost = !(precharging && rep_en === 1'b1 && $realtime - precharge_start >= PRECHARGE_TIME);
            precharging = 1'b0;
        end
        update();
    end

    always #(STEP) update();

endmodule
