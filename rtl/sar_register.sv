// ============================================================================
// sar_register.sv    SAR cycle counter, trial register and output
// ============================================================================

module sar_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [9:0] bits,
    output logic       r,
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
            conv     <= next_cycle >= 4'd5;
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
    // Trials
    // ------------------------------------------------------------------------

    // b9 to b5 take cycles 5 to 9, r cycle 10 and b4 to b0 cycles 11 to 15.
    // Each output is set at the rising edge that starts its cycle and takes
    // comp at the next one. The outputs hold the last trial through cycle 0,
    // so that the MSB drivers are released on a steady code rather than one
    // that clears under them, and clear at the edge that starts cycle 1.
    // b0's decision goes to data alone.
    always_ff @(posedge clk) begin
        if (!rst_n || next_cycle == 4'd1) begin
            bits <= '0;
            r    <= 1'b0;
        end else begin
            for (int i = 5; i < 10; i++) begin
                if (next_cycle == 4'(14 - i))
                    bits[i] <= 1'b1;
                if (next_cycle == 4'(15 - i))
                    bits[i] <= comp;
            end

            if (next_cycle == 4'd10)
                r <= 1'b1;
            if (next_cycle == 4'd11)
                r <= comp;

            for (int i = 0; i < 5; i++) begin
                if (next_cycle == 4'(15 - i))
                    bits[i] <= 1'b1;
                if (i > 0 && next_cycle == 4'(16 - i))
                    bits[i] <= comp;
            end

            // Bit 3 is held high through b9 to r and released for b4, which
            // raises those trials' levels by 8 LSB. A decision that wrongly
            // keeps a trial can then be corrected by the trials after it.
            if (next_cycle == 4'd5)
                bits[3] <= 1'b1;
            if (next_cycle == 4'd11)
                bits[3] <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------

    // b9 weighs 496 and r weighs 16, so the code is the binary number of the
    // ten bits plus 16 (r - b9), modulo 1024. The offset's low four bits are
    // zero, which keeps comp's path into data[0] out of the adder.
    logic [9:0] offset;
    logic [9:0] code;

    assign offset = {{5{bits[9] & ~r}}, bits[9] ^ r, 4'd0};
    assign code   = {bits[9:1], comp} + offset;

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
                data <= code;
            valid <= next_cycle == 4'd0 && converted;
        end
    end

endmodule
