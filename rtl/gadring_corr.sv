// Gadring correction with the design constants of gadring_params.svh (see gadring_corr_core for
// the arithmetic). Combinational.
//   n, s         unsigned 12 bits, counts
//   trim_offset  signed 20 bits, C27, LSB 2^-6 count
//   trim_slope   signed 16 bits, k, LSB 2^-12 count per supply-code LSB
//   temp         signed 16 bits, LSB 2^-7 C (-256 to +256 C), saturating
`timescale 1ns/1ps
module gadring_corr (
    input  logic        [11:0] n,
    input  logic        [11:0] s,
    input  logic signed [19:0] trim_offset,
    input  logic signed [15:0] trim_slope,
    output logic signed [15:0] temp
);
`include "gadring_params.svh"

    gadring_corr_core #(.S_NOM(S_NOM), .Q_Q(Q_Q), .G_Q(G_Q), .H_Q(H_Q)) core (
        .n(n), .s(s), .trim_offset(trim_offset), .trim_slope(trim_slope), .temp(temp));
endmodule
