// Reset test of the wake-up sequencer: no output may be unknown after a reset
`timescale 1ns / 1ps

module loncaf_seq_reset_tb;

    localparam int COPIES = 4;

    logic clk = 1'b0;
    logic [COPIES-1:0] clock_on = '1;
    logic [COPIES-1:0] copy_clk;
    logic [COPIES-1:0] rst_n;
    logic [COPIES-1:0] pd;
    logic [COPIES-1:0] vdd_ok;
    logic [3:0] outputs [COPIES];

    int unknown_outputs = 0;
    int samples = 0;
    logic checking = 1'b0;

    always #50.0 clk = ~clk;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        assign copy_clk[copy] = clk & clock_on[copy];

        loncaf_seq dut (
            .clk(copy_clk[copy]),
            .rst_n(rst_n[copy]),
            .pd(pd[copy]),
            .vdd_ok(vdd_ok[copy]),
            .bias_en(outputs[copy][3]),
            .rep_en(outputs[copy][2]),
            .clamp(outputs[copy][1]),
            .ready(outputs[copy][0])
        );
    end

    // $isunknown of a concatenation, or of a bit of an array element, reads 1
    // in Icarus even when every bit is known, so each copy's outputs are
    // taken into one vector first.
    task automatic sample;
        logic [3:0] word;
        for (int copy = 0; copy < COPIES; copy++)
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                samples++;
                word = outputs[copy];
                if ($isunknown(word[bit_index])) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 20)
                        $display("UNKNOWN %0.3f ns: copy %0d output bit %0d is %b", $realtime, copy,
                                 bit_index, outputs[copy][bit_index]);
                end
            end
    endtask

    always @(negedge clk) if (checking) sample();

    // Copy 0 is reset by rst_n with pd low, copy 1 by pd alone, copy 2 by
    // both with its clock standing, and copy 3 by vdd_ok alone with its clock
    // running. Flops and inputs are unknown until 1 ns in.
    initial begin
        #1.0;
        rst_n = 4'b1010;
        pd = 4'b0110;
        vdd_ok = 4'b0111;
        clock_on = 4'b1011;
        #0.001 sample();
        checking = 1'b1;

        // held in reset for a few cycles, then released with pd low
        #413.7;
        rst_n = 4'b1111;
        pd = 4'b0000;
        vdd_ok = 4'b1111;
        clock_on = 4'b1111;
        #0.001 sample();
        repeat (50) @(posedge clk);

        // power-down by pd, then by rst_n
        #27.3 pd = 4'b1111;
        #0.001 sample();
        repeat (10) @(posedge clk);
        #31.1 pd = 4'b0000;
        repeat (50) @(posedge clk);
        #17.9 rst_n = 4'b0000;
        #0.001 sample();
        repeat (10) @(posedge clk);

        // released again, then reset by vdd_ok with rst_n and pd inactive
        #23.9 rst_n = 4'b1111;
        repeat (50) @(posedge clk);
        #11.3 vdd_ok = 4'b0000;
        #0.001 sample();
        repeat (10) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
