// Wake-up sequencer of the Loncaf filter. While pd is high, or the macro's
// vdd-good detector holds vdd_ok low, every flop is held in reset, and while
// pd is high the clock is gated off too, so the analog core stays powered down
// with both capacitors clamped. When pd falls the request is synchronised,
// bias_en and rep_en rise, and after PRECHARGE_CYCLES the clamps release, the
// replica turns off one cycle later, and ready rises SETTLE_CYCLES after the
// release decision, which reaches the clamp output one cycle late.
`timescale 1ns / 1ps

module loncaf_seq #(
    parameter int PRECHARGE_CYCLES = 22,
    parameter int SETTLE_CYCLES = 19
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic vdd_ok,
    output logic bias_en,
    output logic rep_en,
    output logic clamp,
    output logic ready
);

    localparam int CountWidth = $clog2(PRECHARGE_CYCLES + SETTLE_CYCLES + 1);

    logic reset_n;
    logic gated_clk;
    logic [1:0] sync;
    logic awake;
    logic released;
    logic replica_off;
    logic [CountWidth-1:0] count;

    // vdd_ok comes from the analog macro on vdd, so a supply that is still
    // ramping, or one that dips, starts the sequence again from the top.
    assign reset_n = rst_n & vdd_ok & ~pd;

    // The clock stops while pd is high, so the flops draw no switching current
    // in power-down. A runt pulse when pd falls can only reach sync[0], the
    // one flop whose D differs from Q at that time.
    assign gated_clk = clk & ~pd;

    // pd release synchroniser
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign awake = sync[1];

    // precharge and settling count
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else if (awake && !ready) count <= count + 1'b1;
    end

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            released <= 1'b0;
            replica_off <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (awake && count == CountWidth'(PRECHARGE_CYCLES - 1)) released <= 1'b1;
            replica_off <= released;
            if (released && count == CountWidth'(PRECHARGE_CYCLES + SETTLE_CYCLES - 1)) ready <= 1'b1;
        end
    end

    // outputs
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            rep_en <= 1'b0;
            clamp <= 1'b1;
        end else begin
            bias_en <= awake;
            rep_en <= awake && !replica_off;
            clamp <= !released;
        end
    end

endmodule
