// ============================================================================
// sar_cosim.sv    d_cosim wrapper for sar_register
// ============================================================================

// vlnggen does not keep the declared port order, so the wrapper has one
// vector each way. Bits follow the d_cosim port lists, most significant first:
//   in  = {clk, rst_n, comp}
//   out = {bits[9:0], r, conv, sample, sample_top, data[9:0], valid}
module sar_cosim (
    input  logic [2:0]  in,
    output logic [24:0] out
);

    logic [9:0] bits;
    logic [9:0] data;
    logic       r;
    logic       conv;
    logic       sample;
    logic       sample_top;
    logic       valid;

    sar_register sar (
        .clk        (in[2]),
        .rst_n      (in[1]),
        .comp       (in[0]),
        .bits       (bits),
        .r          (r),
        .conv       (conv),
        .sample     (sample),
        .sample_top (sample_top),
        .data       (data),
        .valid      (valid)
    );

    assign out = {bits, r, conv, sample, sample_top, data, valid};

endmodule
