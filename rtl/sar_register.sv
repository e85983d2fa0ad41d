// ============================================================================
// sar_register.sv    SAR cycle counter, trial register and output
// ============================================================================

module sar_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [9:0] bits,
    output logic       conv,
    output logic       sample,
    output logic       sample_top,
    output logic [9:0] data,
    output logic       valid
);

    // ------------------------------------------------------------------------
    // Cycle counter
    // ------------------------------------------------------------------------

    // Reset holds the count at 15, so the first rising edge after release
    // starts cycle 0 of the first conversion.
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       converted;
    logic       sample_held;
    logic       top_held;

    assign next_cycle = cycle + 4'd1;

    always_ff @(posedge clk) begin
        if (!rst_n)
            cycle <= 4'd15;
        else
            cycle <= next_cycle;
    end

    // ------------------------------------------------------------------------
    // Sampling and conversion windows
    // ------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            top_held <= 1'b1;
            conv     <= 1'b0;
        end else begin
            top_held <= next_cycle <= 4'd3;
            conv     <= next_cycle >= 4'd5 && next_cycle <= 4'd14;
        end
    end

    // sample follows sample_top half a cycle later
    always_ff @(negedge clk)
        sample_held <= sample_top;

    // Reset reaches the windows only through their flops. The drivers are
    // then released at the first rising edge in reset and the TGs close at
    // the falling edge after it, wherever rst_n moves within the cycle, and a
    // pulse that spans no rising edge changes nothing.
    assign sample_top = top_held;
    assign sample     = sample_held;

    // ------------------------------------------------------------------------
    // Trial and result bits
    // ------------------------------------------------------------------------

    // Bit i is set at the start of cycle 14 - i and takes comp at the start
    // of cycle 15 - i.
    always_ff @(posedge clk) begin
        if (!rst_n || next_cycle == 4'd0) begin
            bits <= '0;
        end else begin
            for (int i = 0; i < 10; i++) begin
                if (next_cycle == 4'(14 - i))
                    bits[i] <= 1'b1;
                if (next_cycle == 4'(15 - i))
                    bits[i] <= comp;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            converted <= 1'b0;
            data      <= '0;
            valid     <= 1'b0;
        end else begin
            if (next_cycle == 4'd15)
                converted <= 1'b1;
            if (next_cycle == 4'd0 && converted)
                data <= bits;
            valid <= next_cycle == 4'd0 && converted;
        end
    end

endmodule
