// ============================================================================
// sar_register_tb.sv    Self-checking bench for the SAR register
// ============================================================================

`timescale 1ns / 100fs

module sar_register_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PERIOD       = 15.625;       // ns, 64 MHz
    localparam real HALF         = PERIOD / 2.0;
    localparam real SETTLE       = 0.5;          // ns after each edge
    localparam real DRIVE_DELAY  = 1.0;          // ns after the edge
    localparam real COMP_DELAY   = 6.8;          // ns after the falling edge

    localparam int  EXHAUSTIVE   = 1024;
    localparam int  RANDOM_COUNT = 2048;
    localparam int  TOTAL        = EXHAUSTIVE + RANDOM_COUNT;
    localparam int  RANDOM_SEED  = 7919;
    localparam int  NOISE_SEED   = 104729;

    // Three resets in the random set, each in cycle 9: one driven 1 ns after
    // the rising edge, one 0.5 ns before the falling edge, and a pulse from
    // 5 to 10 ns that spans the falling edge and no rising edge, which the
    // register must ignore.
    localparam int  RESET_AT     = EXHAUSTIVE + RANDOM_COUNT / 2;
    localparam int  LATE_AT      = EXHAUSTIVE + 3 * RANDOM_COUNT / 4;
    localparam int  PULSE_AT     = EXHAUSTIVE + RANDOM_COUNT / 4;
    localparam real LATE_DELAY   = HALF - 0.5;
    localparam real PULSE_START  = 5.0;
    localparam real PULSE_END    = 10.0;
    localparam int  RESET_CYCLE  = 9;
    localparam int  RESET_CYCLES = 3;

    localparam int  CYCLE_LIMIT  = 16 * (TOTAL + 8) + 8 * RESET_CYCLES;
    localparam int  MAX_PRINTED  = 20;

    // ------------------------------------------------------------------------
    // Register under test
    // ------------------------------------------------------------------------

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

    // ------------------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------------------

    int failures      = 0;
    int checks        = 0;
    int data_fails    = 0;
    int valid_fails   = 0;
    int bits_fails    = 0;
    int r_fails       = 0;
    int top_fails     = 0;
    int sample_fails  = 0;
    int conv_fails    = 0;
    int overlap_fails = 0;
    int edge_fails    = 0;

    // reference position, named in each failure line
    int cycle         = 15;
    int converting    = -1;
    int next_code     = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("FAIL %0.3f ns, code %0d, cycle %0d: %s",
                     $realtime, converting >= 0 ? converting : next_code, cycle, what);
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    int      cycles    = 0;
    realtime last_edge = 0.0;

    initial begin
        forever begin
            #(HALF);
            last_edge = $realtime;
            clk       = 1'b1;
            cycles++;
            if (cycles > CYCLE_LIMIT) begin
                $display("cycle limit of %0d reached before the last conversion", CYCLE_LIMIT);
                $finish;
            end
            #(HALF);
            last_edge = $realtime;
            clk       = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------

    // The latch decides in the low half and its SR latch holds comp through
    // the high half, so comp moves only COMP_DELAY after a falling edge. The
    // delay is the slowest decision that the comparator_decision row allows.
    // While the top plates sit on vcm the decision is noise, which the
    // register must ignore.
    logic [9:0] target     = '0;
    integer     noise_seed = NOISE_SEED;
    logic       decision;

    // DAC level in LSB of the plates as driven, bit 3's hold included
    function automatic int dac_level(input logic [9:0] plates, input logic redundant);
        return 496 * plates[9] + 256 * plates[8] + 128 * plates[7] + 64 * plates[6]
             + 32 * plates[5] + 16 * redundant + 16 * plates[4] + 8 * plates[3]
             + 4 * plates[2] + 2 * plates[1] + plates[0];
    endfunction

    always @(negedge clk) begin
        if (sample_top !== 1'b0)
            decision = $random(noise_seed);
        else
            decision = target >= dac_level(bits, r);
        comp <= #(COMP_DELAY) decision;
    end

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------

    logic [9:0] codes [0:TOTAL-1];
    integer     code_seed = RANDOM_SEED;

    initial begin
        for (int n = 0; n < EXHAUSTIVE; n++)
            codes[n] = n;
        for (int n = EXHAUSTIVE; n < TOTAL; n++)
            codes[n] = $random(code_seed);
    end

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------

    // Cycle 0 starts at the first rising edge that sees rst_n high. A
    // conversion interrupted by reset loses its code, which is applied again
    // after reset, so every code is checked once.
    bit         running      = 1'b0;
    bit         valid_due    = 1'b0;
    bit         loaded       = 1'b0;
    bit         reset_done   = 1'b0;
    bit         late_done    = 1'b0;
    bit         pulse_done   = 1'b0;
    int         checked      = 0;
    int         reset_edges  = 0;
    int         last_valid   = -1;
    logic [9:0] sampled;
    logic [9:0] result;

    always @(posedge clk) begin

        // reference state
        if (rst_n !== 1'b1) begin
            if (converting >= 0)
                next_code = converting;
            cycle       = 15;
            running     = 1'b0;
            converting  = -1;
            valid_due   = 1'b0;
            loaded      = 1'b0;
            last_valid  = -1;
            reset_edges++;
        end else begin
            cycle     = (cycle + 1) % 16;
            running   = 1'b1;
            valid_due = 1'b0;
            if (cycle == 0 && converting >= 0) begin
                valid_due  = 1'b1;
                result     = sampled;
                loaded     = 1'b1;
                converting = -1;
                checked++;
            end
            if (cycle == 4) begin
                sampled    = target;
                converting = next_code;
                next_code++;
            end
        end

        // high half
        #(SETTLE);
        check_half(1'b1);
        check_spacing();
        if (checked == TOTAL && valid_due)
            finish_bench();

        // resets in the random set
        #(DRIVE_DELAY - SETTLE);
        if (rst_n === 1'b1 && running && cycle == RESET_CYCLE) begin
            if (converting == RESET_AT && !reset_done) begin
                reset_done  = 1'b1;
                rst_n       = 1'b0;
                reset_edges = 0;
            end else if (converting == LATE_AT && !late_done) begin
                late_done   = 1'b1;
                #(LATE_DELAY - DRIVE_DELAY);
                rst_n       = 1'b0;
                reset_edges = 0;
            end else if (converting == PULSE_AT && !pulse_done) begin
                pulse_done  = 1'b1;
                #(PULSE_START - DRIVE_DELAY);
                rst_n       = 1'b0;
                #(PULSE_END - PULSE_START);
                rst_n       = 1'b1;
            end
        end else if (rst_n === 1'b0 && reset_edges >= RESET_CYCLES) begin
            rst_n = 1'b1;
        end
    end

    always @(negedge clk) begin
        #(SETTLE);
        check_half(1'b0);

        // next code, held until the decisions end
        #(DRIVE_DELAY - SETTLE);
        if (running && rst_n === 1'b1 && cycle == 1 && next_code < TOTAL)
            target = codes[next_code];
    end

    // ------------------------------------------------------------------------
    // Windows, trial bits and output
    // ------------------------------------------------------------------------

    // output set in each trial cycle, as an index of {r, bits}
    localparam int REDUNDANT = 10;

    function automatic int trial_output(input int at);
        case (at)
            5:       return 9;
            6:       return 8;
            7:       return 7;
            8:       return 6;
            9:       return 5;
            10:      return REDUNDANT;
            11:      return 4;
            12:      return 3;
            13:      return 2;
            14:      return 1;
            default: return 0;
        endcase
    endfunction

    // The search of an ideal comparator, rebuilt edge by edge up to the
    // start of cycle at. It returns {r, bits}.
    function automatic logic [10:0] trial_outputs(input int at, input logic [9:0] code);
        logic [10:0] plates = '0;
        if (at <= 4)
            return '0;
        for (int start = 5; start <= at; start++) begin
            if (start > 5)
                plates[trial_output(start - 1)] = code >= dac_level(plates[9:0], plates[REDUNDANT]);
            plates[trial_output(start)] = 1'b1;

            // bit 3 held through b9 to r
            if (start <= 10)
                plates[3] = 1'b1;
            else if (start == 11)
                plates[3] = 1'b0;
        end
        return plates;
    endfunction

    task automatic expect_bit(input string name, input logic seen, input logic want,
                              inout int count);
        checks++;
        if (seen !== want) begin
            count++;
            fail($sformatf("%s %b, expected %b", name, seen, want));
        end
    endtask

    task automatic check_half(input bit high);
        logic [10:0] want;
        string       half;

        if (running && rst_n === 1'b1) begin
            half = high ? "high" : "low";

            expect_bit("sample_top", sample_top, cycle <= 3, top_fails);
            expect_bit("conv", conv, cycle >= 5, conv_fails);
            expect_bit("valid", valid, cycle == 0 && valid_due, valid_fails);

            // sample is not judged in the high half of cycle 0. It is high
            // there after reset and low after a conversion, and either keeps
            // the TGs apart from the drivers.
            if (!(cycle == 0 && high))
                expect_bit("sample", sample, cycle <= 3 || (cycle == 4 && high), sample_fails);

            // the last trial is held through cycle 0 after a conversion
            want = cycle == 0 && valid_due ? trial_outputs(15, result) : trial_outputs(cycle, sampled);
            checks++;
            if (bits !== want[9:0]) begin
                bits_fails++;
                fail($sformatf("bits %b in the %s half, expected %b", bits, half, want[9:0]));
            end
            expect_bit("r", r, want[REDUNDANT], r_fails);

            if (loaded) begin
                checks++;
                if (data !== result) begin
                    data_fails++;
                    fail($sformatf("data %0d, expected %0d", data, result));
                end
            end
        end
    endtask

    // valid once per 16 rising edges, counted apart from the reference
    task automatic check_spacing();
        if (valid === 1'b1) begin
            checks++;
            if (last_valid >= 0 && cycles - last_valid != 16) begin
                valid_fails++;
                fail($sformatf("valid %0d cycles after the previous one", cycles - last_valid));
            end
            last_valid = cycles;
        end
    endtask

    // ------------------------------------------------------------------------
    // Edges and overlap
    // ------------------------------------------------------------------------

    // Reset is synchronous, so outputs may move only at a clock edge.
    always @(bits or r or conv or sample or sample_top or data or valid) begin
        checks++;
        if ($realtime != last_edge) begin
            edge_fails++;
            fail("an output moved between clock edges");
        end
    end

    // The overlap is judged once the time step has settled. Each change of
    // sample or conv toggles a probe by a nonblocking assignment, and the
    // probe's own process reads both after every zero-delay update of the
    // step, so a glitch between two updates of one step is not counted.
    logic overlap_probe = 1'b0;
    bit   overlapping   = 1'b0;

    always @(sample or conv)
        overlap_probe <= !overlap_probe;

    always @(overlap_probe) begin
        checks++;
        if (sample === 1'b1 && conv === 1'b1) begin
            if (!overlapping) begin
                overlap_fails++;
                fail("sample and conv both high");
            end
            overlapping = 1'b1;
        end else begin
            overlapping = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    task automatic finish_bench();
        if (failures > MAX_PRINTED)
            $display("%0d more failures not printed", failures - MAX_PRINTED);
        $display("by check: data %0d, valid %0d, bits %0d, r %0d, sample_top %0d, sample %0d, conv %0d, overlap %0d, edges %0d",
                 data_fails, valid_fails, bits_fails, r_fails, top_fails, sample_fails,
                 conv_fails, overlap_fails, edge_fails);
        $display("summary failures %0d checks %0d conversions %0d", failures, checks, checked);
        $display("sar_register_tb complete");
        $finish;
    endtask

endmodule
