// WLVM controller for d_cosim

`timescale 1ns/1ps

module wlvm_cosim #(
    parameter int N_START  = 4,
    parameter int N_SETTLE = 40
) (
    input  logic [18:0] in_vec,
    output logic [20:0] out_vec
);

    // Map the vectors
    // The Icarus shim fills each port MSB first from the deck's bracket, so the deck lists the
    // inputs from rdata[7] down to clk and the outputs from cal_err down to row[0].
    wlvm_ctrl #(
        .N_START  (N_START),
        .N_SETTLE (N_SETTLE)
    ) ctrl (
        .clk      (in_vec[0]),
        .rst_n    (in_vec[1]),
        .ext_wl   (in_vec[2]),
        .scope_lo (in_vec[6:3]),
        .scope_hi (in_vec[10:7]),
        .rdata    (in_vec[18:11]),
        .row      (out_vec[3:0]),
        .col      (out_vec[4]),
        .wdata    (out_vec[12:5]),
        .wr       (out_vec[13]),
        .acc      (out_vec[14]),
        .code     (out_vec[18:15]),
        .cal_done (out_vec[19]),
        .cal_err  (out_vec[20])
    );

endmodule
