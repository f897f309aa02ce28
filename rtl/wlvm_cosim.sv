// WLVM controller for d_cosim

`timescale 1ns/1ps

module wlvm_cosim #(
    parameter int N_START  = 128,
    parameter int N_SETTLE = 60
) (
    input  logic [33:32] in_vec_hi,
    input  logic [31:0]  in_vec_lo,
    output logic [21:0]  out_vec
);

    // Join the input vector
    // The Icarus shim holds each port in one 32-bit word and folds bits 33:32 onto bits 1:0
    // (clk and rst_n), so the top two bits arrive on their own port. The shim fills the ports in
    // declaration order and each port MSB first, so the deck still lists one bracket of 34 nodes
    // from rdata[7] down to clk.
    logic [33:0] in_vec;

    assign in_vec = {in_vec_hi, in_vec_lo};

    // Map the vectors
    wlvm_ctrl #(
        .N_START  (N_START),
        .N_SETTLE (N_SETTLE)
    ) ctrl (
        .clk      (in_vec[0]),
        .rst_n    (in_vec[1]),
        .addr     (in_vec[6:2]),
        .din      (in_vec[14:7]),
        .we       (in_vec[15]),
        .en       (in_vec[16]),
        .ext_wl   (in_vec[17]),
        .scope_lo (in_vec[21:18]),
        .scope_hi (in_vec[25:22]),
        .rdata    (in_vec[33:26]),
        .row      (out_vec[3:0]),
        .col      (out_vec[4]),
        .wdata    (out_vec[12:5]),
        .wr       (out_vec[13]),
        .acc      (out_vec[14]),
        .code     (out_vec[18:15]),
        .cal_done (out_vec[19]),
        .cal_err  (out_vec[20]),
        .tog      (out_vec[21])
    );

endmodule
