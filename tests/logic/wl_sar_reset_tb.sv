`timescale 1ns / 1ps

module wl_sar_reset_tb;

    localparam real HalfPeriod = 31.25;
    localparam real Settle = 1.0;
    localparam int FrameCycles = 16;
    localparam int PowerUpCycles = 6;
    localparam int ResetCycles = 4;
    localparam int FramesAfter = 3;
    localparam int DumpFrames = 8;

    // the first edge arms the core, the second starts cycle 0
    localparam int StartEdge = 2;
    localparam int FirstValidEdge = StartEdge + FrameCycles + 1;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         cmp = 1'b0;
    logic [167:0] weights;
    logic [14:0]  offset;

    logic         sample;
    logic         ladder_rst;
    logic         cmp_clk;
    logic [11:1]  pa;
    logic [11:1]  pb;
    logic [11:1]  na;
    logic [11:1]  nb;
    logic [9:0]   code;
    logic [11:0]  raw;
    logic         valid;

    wl_sar dut (.*);

    // radix-1.8 weights, decision 1 in the low bits
    assign weights = {14'd11, 14'd20, 14'd37, 14'd66, 14'd119, 14'd214,
                      14'd386, 14'd694, 14'd1250, 14'd2249, 14'd4049, 14'd7288};
    assign offset = -15'sd40;

    always #(HalfPeriod) clk = ~clk;

    // comparator decisions, moved in the low half of the cycle
    logic [15:0] lfsr = 16'hACE1;

    always @(negedge clk) begin
        #5.0;
        lfsr = lfsr[0] ? (lfsr >> 1) ^ 16'hB400 : lfsr >> 1;
        cmp  = lfsr[0];
    end

    // rising edges since the last release
    int edges = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end

    // failure counts
    int checks = 0;
    int unknown_bits = 0;
    int hold_failures = 0;
    int start_failures = 0;
    int early_valid = 0;
    int late_valid = 0;
    int releases = 0;
    bit settled = 1'b0;

    logic [69:0] outputs;
    assign outputs = {sample, ladder_rst, cmp_clk, pa, pb, na, nb, code, raw, valid};

    function automatic int unknowns(input logic [69:0] value);
        int count = 0;
        for (int i = 0; i < 70; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    function automatic int off_hold();
        int count = 0;
        if (sample !== 1'b0)          count++;
        if (valid !== 1'b0)           count++;
        if (ladder_rst !== 1'b1)      count++;
        if (cmp_clk !== 1'b0)         count++;
        if (pa !== '0 || na !== '0)   count++;
        if (pb !== '1 || nb !== '1)   count++;
        if (code !== '0 || raw !== '0) count++;
        return count;
    endfunction

    // Flops with an asynchronous reset see no reset edge when rst_n starts low,
    // so the power-up checks start once the clock has run a whole cycle.
    initial begin
        repeat (2) @(posedge clk);
        settled = 1'b1;
    end

    // outputs are read just ahead of every clock edge
    always @(posedge clk or negedge clk) begin
        #(HalfPeriod - Settle);
        if (settled) begin
            checks++;
            unknown_bits += unknowns(outputs);
            if (!rst_n || edges < StartEdge) begin
                hold_failures += off_hold();
            end else begin
                if (edges == StartEdge && clk && sample !== 1'b1) start_failures++;
                if (edges < StartEdge + FrameCycles && valid !== 1'b0) early_valid++;
                if (edges == FirstValidEdge && clk && valid !== 1'b1) late_valid++;
            end
        end
    end

    task automatic release_reset();
        @(negedge clk);
        #10.0;
        rst_n = 1'b1;
        releases++;
    endtask

    string dump_file;

    initial begin
        repeat (PowerUpCycles) @(posedge clk);
        release_reset();
        repeat (3 * FrameCycles) @(posedge clk);

        // assert reset again while the decisions are being made
        wait (edges >= StartEdge && (edges - StartEdge) % FrameCycles == 9);
        @(negedge clk);
        #12.0;
        rst_n = 1'b0;
        repeat (ResetCycles) @(posedge clk);
        release_reset();
        repeat (FramesAfter * FrameCycles) @(posedge clk);

        // whole frames of steady conversion for power, when a VCD is asked for
        // The run ends with the last frame, so that the file spans whole frames.
        if ($value$plusargs("vcd=%s", dump_file)) begin
            wait (edges >= StartEdge && (edges - StartEdge) % FrameCycles == 0);
            $dumpfile(dump_file);
            $dumpvars(0, dut);
            repeat (DumpFrames * FrameCycles) @(posedge clk);
        end

        $display("edges_checked = %0d", checks);
        $display("releases = %0d", releases);
        $display("unknown_bits = %0d", unknown_bits);
        $display("hold_failures = %0d", hold_failures);
        $display("start_failures = %0d", start_failures);
        $display("early_valid = %0d", early_valid);
        $display("late_valid = %0d", late_valid);
        $finish;
    end

endmodule
