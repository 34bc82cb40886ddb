// Self-checking bench of the wake-up sequencer around a behavioural core
`timescale 1ns / 1ps

module loncaf_seq_tb;

    localparam real HALF_PERIOD = 50.0;

    // Edges of the bench clock after the release at which bias_en rises, and
    // the other outputs counted from there. ready comes 42 gated clock edges
    // after pd, 4.2 us in the wake bench.
    localparam int BIAS_EDGE = 3;
    localparam int RELEASE_AFTER_BIAS = 22;
    localparam int REPLICA_OFF_AFTER_BIAS = 23;
    localparam int READY_AFTER_BIAS = 40;
    localparam int WAKE_EDGES = BIAS_EDGE + READY_AFTER_BIAS;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n;
    logic pd;
    logic vdd_ok;
    logic bias_en;
    logic rep_en;
    logic clamp;
    logic ready;
    real out;
    logic in_band;

    int failures = 0;
    int checks = 0;

    loncaf_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .vdd_ok(vdd_ok),
        .bias_en(bias_en),
        .rep_en(rep_en),
        .clamp(clamp),
        .ready(ready)
    );

    loncaf_core_model core (
        .bias_en(bias_en),
        .rep_en(rep_en),
        .clamp(clamp),
        .out(out),
        .in_band(in_band)
    );

    // bench clock, held at its level while clock_on is low
    always #(HALF_PERIOD) if (clock_on) clk = ~clk;

    function automatic string outputs_text();
        return $sformatf("bias_en %b rep_en %b clamp %b ready %b", bias_en, rep_en, clamp, ready);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 50) $display("FAIL %0.3f ns: %s (%s)", $realtime, message, outputs_text());
    endtask

    task automatic expect_outputs(input logic [3:0] expected, input string where);
        checks++;
        if ({bias_en, rep_en, clamp, ready} !== expected)
            fail($sformatf("%s: expected bias_en %b rep_en %b clamp %b ready %b", where,
                           expected[3], expected[2], expected[1], expected[0]));
    endtask

    // scoreboard
    logic held = 1'b1;
    logic runt_edge = 1'b0;
    int edges = 0;
    int bias_edge = 0;
    int count;

    always @(pd or rst_n or vdd_ok) begin
        if (pd !== 1'b0 || rst_n !== 1'b1 || vdd_ok !== 1'b1) begin
            held = 1'b1;
            #0.001 expect_outputs(4'b0010, "power-down at once");
        end else if (held) begin
            held = 1'b0;
            edges = 0;
            bias_edge = 0;
            // A fall of pd while clk is high is itself a rising edge of the
            // gated clock, which sync[0] may or may not take, so bias_en may
            // come one edge early.
            runt_edge = clk;
        end
    end

    always @(posedge clk) begin
        if (!held) edges++;
        #1;
        if (held) begin
            expect_outputs(4'b0010, "power-down");
        end else begin
            if (bias_edge == 0 && bias_en === 1'b1 && (edges == BIAS_EDGE || (runt_edge && edges == BIAS_EDGE - 1)))
                bias_edge = edges;
            if (bias_edge == 0) begin
                expect_outputs(4'b0010, $sformatf("edge %0d after release", edges));
            end else begin
                count = edges - bias_edge;
                expect_outputs({1'b1, count < REPLICA_OFF_AFTER_BIAS, count < RELEASE_AFTER_BIAS,
                                count >= READY_AFTER_BIAS}, $sformatf("%0d edges after bias_en", count));
            end
        end
    end

    // Outputs may move only on a rising clock edge or a change of pd, rst_n or vdd_ok.
    realtime last_cause = 0.0;
    always @(posedge clk or pd or rst_n or vdd_ok) last_cause = $realtime;
    always @(bias_en or rep_en or clamp or ready)
        if ($realtime != last_cause) fail("output moved between clock edges");

    // ready only with the output in its band
    always @(ready or in_band)
        if (ready === 1'b1 && in_band !== 1'b1) fail($sformatf("ready with the output at %0.4f", out));

    // driver
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // a phase within the clock period that never falls on an edge
    function automatic real phase(input int step);
        return 3.7 + ((step * 37) % 91);
    endfunction

    // ready and a valid output well after the wake, then back to power-down
    task automatic expect_awake(input int step, input string name);
        cycles(WAKE_EDGES + 4);
        checks++;
        if (ready !== 1'b1 || in_band !== 1'b1) fail({"no ready after ", name});
        #(phase(step)) pd = 1'b1;
        cycles(3);
    endtask

    task automatic full_wake(input int step, input string name);
        @(posedge clk) #(phase(step)) pd = 1'b0;
        expect_awake(step + 1, name);
    endtask

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("loncaf_seq_tb.vcd");
            $dumpvars(0, loncaf_seq_tb);
        end

        // The inputs start unknown and are driven 1 ns in, because a reset
        // held from time zero gives the flops no edge in simulation.
        #1.0;
        rst_n = 1'b0;
        pd = 1'b1;
        vdd_ok = 1'b0;

        // power-on reset with pd high, then a normal wake
        #333.3 rst_n = 1'b1;
        #120.0 vdd_ok = 1'b1;
        cycles(5);
        full_wake(0, "normal wake");
        full_wake(1, "second wake");

        // pd raised at every cycle of a wake, for less than a cycle at odd
        // steps and for several cycles at even ones
        for (int abort = 0; abort <= WAKE_EDGES + 3; abort++) begin
            @(posedge clk) #(phase(abort)) pd = 1'b0;
            cycles(abort);
            #(phase(abort + 2)) pd = 1'b1;
            if (abort % 2) #(phase(abort + 5) / 4.0) pd = 1'b0;
            else begin
                cycles(abort % 7 + 1);
                #(phase(abort + 3)) pd = 1'b0;
            end
            expect_awake(abort + 4, $sformatf("pd at cycle %0d", abort));
        end

        // rst_n asserted at every cycle of a wake
        for (int abort = 0; abort <= WAKE_EDGES + 3; abort++) begin
            @(posedge clk) #(phase(abort + 1)) pd = 1'b0;
            cycles(abort);
            #(phase(abort + 6)) rst_n = 1'b0;
            if (abort % 2) #(phase(abort + 7) / 4.0) rst_n = 1'b1;
            else begin
                cycles(abort % 5 + 1);
                #(phase(abort + 8)) rst_n = 1'b1;
            end
            expect_awake(abort + 9, $sformatf("rst_n at cycle %0d", abort));
        end

        // vdd_ok low at power-up with pd already low: nothing starts until it rises
        #(phase(20)) pd = 1'b1;
        vdd_ok = 1'b0;
        cycles(3);
        #(phase(21)) pd = 1'b0;
        cycles(WAKE_EDGES + 4);
        #(phase(22)) vdd_ok = 1'b1;
        expect_awake(23, "vdd_ok rising after pd");

        // vdd_ok dropped at every cycle of a wake, as a supply dip would
        for (int abort = 0; abort <= WAKE_EDGES + 3; abort++) begin
            @(posedge clk) #(phase(abort + 2)) pd = 1'b0;
            cycles(abort);
            #(phase(abort + 11)) vdd_ok = 1'b0;
            if (abort % 2) #(phase(abort + 12) / 4.0) vdd_ok = 1'b1;
            else begin
                cycles(abort % 3 + 1);
                #(phase(abort + 13)) vdd_ok = 1'b1;
            end
            expect_awake(abort + 14, $sformatf("vdd_ok at cycle %0d", abort));
        end

        // clock stopped low in power-down, restarted before pd falls
        @(negedge clk) clock_on = 1'b0;
        #5000.0 clock_on = 1'b1;
        cycles(3);
        full_wake(10, "clock stopped low");

        // clock stopped high, pd falling while it stands
        @(posedge clk) clock_on = 1'b0;
        #1000.0 pd = 1'b0;
        #2000.0 clock_on = 1'b1;
        expect_awake(11, "the clock stopped high");

        // clock stopped low, pd falling while it stands
        @(negedge clk) clock_on = 1'b0;
        #1000.0 pd = 1'b0;
        #2000.0 clock_on = 1'b1;
        expect_awake(12, "the clock stopped low");

        // and a last normal wake
        full_wake(13, "last wake");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
