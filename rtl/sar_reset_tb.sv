// ============================================================================
// sar_reset_tb.sv    Unknown outputs of the SAR register around reset
// ============================================================================

`timescale 1ns / 100fs

module sar_reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PERIOD        = 15.625;      // ns, 64 MHz
    localparam real HALF          = PERIOD / 2.0;
    localparam real SETTLE        = 0.5;         // ns after each edge
    localparam real RELEASE_DELAY = 2.0;         // ns after the falling edge
    localparam real COMP_DELAY    = 6.8;         // ns after the falling edge

    localparam int  RESET_CYCLES  = 4;
    localparam int  CONVERSIONS   = 4;
    localparam int  NOISE_SEED    = 104729;
    localparam int  MAX_PRINTED   = 20;
    localparam int  WIDTH         = 25;

    // ------------------------------------------------------------------------
    // Register under test
    // ------------------------------------------------------------------------

    // Every flop of the register starts unknown, as Icarus leaves it. comp
    // comes from the latch and is always known.
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp  = 1'b0;
    logic [9:0] bits;
    logic       r;
    logic       conv;
    logic       sample;
    logic       sample_top;
    logic [9:0] data;
    logic       valid;

    sar_register dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .comp       (comp),
        .bits       (bits),
        .r          (r),
        .conv       (conv),
        .sample     (sample),
        .sample_top (sample_top),
        .data       (data),
        .valid      (valid)
    );

    wire [WIDTH-1:0] outputs = {bits, r, conv, sample, sample_top, data, valid};

    integer noise_seed = NOISE_SEED;
    logic   decision;

    always @(negedge clk) begin
        decision = $random(noise_seed);
        comp <= #(COMP_DELAY) decision;
    end

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------

    int reset_unknowns = 0;
    int start_unknowns = 0;
    int checks         = 0;
    int unknown_checks = 0;

    function automatic int unknown_bits(input logic [WIDTH-1:0] value);
        int count = 0;
        for (int i = 0; i < WIDTH; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check_known(input string when);
        int count;
        count = unknown_bits(outputs);
        checks++;
        reset_unknowns += count;
        if (count > 0)
            unknown_checks++;
        if (count > 0 && unknown_checks <= MAX_PRINTED)
            $display("UNKNOWN %0.3f ns, %s: bits %b r %b conv %b sample %b sample_top %b data %b valid %b",
                     $realtime, when, bits, r, conv, sample, sample_top, data, valid);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The clock is driven by counted loops, so the test ends after a fixed
    // number of cycles.
    int cycles = 0;

    initial begin
        // flops not yet loaded, which shows that the test starts from unknowns
        #(SETTLE);
        start_unknowns = unknown_bits(outputs);

        // rst_n low for RESET_CYCLES rising edges
        repeat (RESET_CYCLES) begin
            #(HALF - SETTLE);
            clk = 1'b1;
            cycles++;
            #(HALF);
            clk = 1'b0;
            #(SETTLE);
        end

        // still in reset, once the stated cycles have passed
        check_known("in reset, half a cycle after the last reset edge");
        #(RELEASE_DELAY - SETTLE);
        check_known("in reset at release");
        rst_n = 1'b1;

        // every rising edge of the following conversions
        #(HALF - RELEASE_DELAY);
        repeat (16 * CONVERSIONS) begin
            clk = 1'b1;
            cycles++;
            #(SETTLE);
            check_known($sformatf("rising edge %0d after release", cycles - RESET_CYCLES));
            #(HALF - SETTLE);
            clk = 1'b0;
            #(HALF);
        end

        if (unknown_checks > MAX_PRINTED)
            $display("%0d more checks with unknown outputs not printed", unknown_checks - MAX_PRINTED);
        $display("summary reset_unknowns %0d checks %0d start_unknowns %0d",
                 reset_unknowns, checks, start_unknowns);
        $display("sar_reset_tb complete");
        $finish;
    end

endmodule
