// Gadring conversion control: FSM, supply gate, window, counters, timeout and correction.
//
// Clock domains: clk (bench clock, 1 MHz), z_clk (zring, up to 120 MHz), t_clk (tring, up to
// 250 MHz). Both edges of both rings are counted: N = t_clk edges in the window, S = z_clk edges
// in the supply gate, each from a rising-edge and a falling-edge counter (gadring_edge_count, the
// falling one on the inverted clock), each counter with its own clear and gate synchronisers.
// Crossings:
//   clk -> rings : clr_n, a clk register, clears every ring-domain register asynchronously (so a
//                  dead ring is cleared too) and is released through a two-flop reset synchroniser
//                  in each ring domain (each counter and the window); gate and win_req are levels
//                  from clk registers, taken in through three-flop synchronisers, one flop more than
//                  the reset synchroniser, so the counters are out of reset before a gate or window
//                  edge can reach them.
//   z -> t       : win_z, a z_clk register, through the t_clk counters' three-flop synchronisers.
//   rings -> clk : done_z and the t_clk counters' four acknowledgements (each set once a
//                  conversion: its one toggle after the clear) through two-flop synchronisers, seen
//                  by the end of cycle 17 if the window lasts under about 15 us (at most 14 us by
//                  design; the logic bench times out one of 15.5 us). The counts, and the
//                  z_clk counters' gate-closing acknowledgements, are captured in clk at the falling
//                  clk edge in the middle of cycle 17: the gate closed 0.5 us before, the counts
//                  have stood still and the acknowledgements have been set for at least 0.4 us
//                  (four z_clk periods after the gate closes, under 0.1 us at the slowest zring),
//                  so a zring that stops after the window but before the gate ends is caught too.
//                  The counts are used only if every flag was seen by cycle 17.
//
// Cycles (1 MHz clk): -1 rings on (from idle only); 0 trims sampled, counters cleared; 1 to 16
// supply gate (exactly 16 clk); 1 window opens in z_clk, lasts W_Z z_clk cycles; 2 to 11 the
// process gain from the three pins alone (gadring_proc, one product a cycle); 17 counts still,
// flags checked, correction (gadring_corr_core, one divider); 18 result registered with valid (or
// timeout), and cycle 0 of the next conversion if start and en were high at the end of cycle 17.
`timescale 1ns/1ps
module gadring_ctrl (
    input  logic        clk,          // bench clock, 1 MHz
    input  logic        rst_n,        // asynchronous reset, active low: aborts at once
    input  logic        en,           // enable; low stops after the current conversion
    input  logic        start,        // level: high in idle starts, high at cycle 17 continues
    input  logic        t_clk,        // tring clock (buffered)
    input  logic        z_clk,        // zring clock (buffered)
    input  logic [19:0] trim_offset,  // signed, C27, LSB 2^-6 count
    input  logic [15:0] trim_slope,   // signed, k, LSB 2^-12 count per supply-code LSB
    input  logic [11:0] trim_code_s,  // S27: the supply code of the production conversion (27 C, 1.2 V)
    output logic        en_t,         // tring on
    output logic        en_z,         // zring and bias on
    output logic [11:0] code_n,       // N, tring edges (both) in W_Z zring cycles, saturating
    output logic [11:0] code_s,       // S, zring edges (both) in 16 clk, saturating
    output logic [15:0] temp,         // signed, LSB 2^-7 C
    output logic        valid,        // one clk cycle with each new result
    output logic        ovf,          // N saturated (true count above 4095)
    output logic        sovf,         // S saturated (true count above 4095)
    output logic        timeout       // one clk cycle: conversion ended without a valid result
);
`include "gadring_params.svh"

    localparam int WB = $clog2(W_Z + 1);  // window counter bits

    // ---------------------------------------------------------------- clk domain
    logic [1:0] rst_sync;                 // reset: asynchronous assertion, synchronous release
    logic       rst_c_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_c_n = rst_sync[1];

    typedef enum logic [1:0] {IDLE, SETTLE, RUN} state_t;
    state_t      state;
    logic [4:0]  cyc;                     // cycle 0 to 17 in RUN
    logic        on;                      // rings and bias on
    logic        clr_n;                   // ring-domain clear, low in idle, cycle -1 and cycle 0
    logic        gate;                    // supply gate, cycles 1 to 16
    logic        win_req;                 // window request, cycles 1 to 17
    logic signed [19:0] off_r;            // trims sampled at cycle 0
    logic signed [15:0] slope_r;
    logic        [11:0] scode_r;
    logic        [14:0] gain;             // process gain, LSB 2^-14, from the pins alone
    logic                gain_done;

    // flags from the ring domains, two-flop synchronisers
    logic       done_z, ack_po, ack_pc, ack_no, ack_nc;
    logic [4:0] flag_s1, flag_s2;
    logic       flags_ok;

    // counts (t_clk rising, falling; z_clk rising, falling) and the z_clk counters' gate-closing
    // acknowledgements, captured at the falling clk edge in cycle 17
    logic [11:0] np_cnt, nn_cnt, sp_cnt, sn_cnt;    // ring-domain counters
    logic        sp_close, sn_close;
    logic [11:0] np_c, nn_c, sp_c, sn_c;
    logic        sp_close_c, sn_close_c;
    logic [12:0] n_sum, s_sum;
    logic [11:0] n_sat, s_sat;
    logic        n_ovf, s_ovf;
    logic signed [15:0] temp_c;
    logic        result_ok;

    always_ff @(posedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            flag_s1 <= '0;
            flag_s2 <= '0;
        end else begin
            flag_s1 <= {done_z, ack_po, ack_pc, ack_no, ack_nc};
            flag_s2 <= flag_s1;
        end
    assign flags_ok = &flag_s2;

    always_ff @(negedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            np_c       <= '0;
            nn_c       <= '0;
            sp_c       <= '0;
            sn_c       <= '0;
            sp_close_c <= 1'b0;
            sn_close_c <= 1'b0;
        end else if (state == RUN && cyc == 5'd17) begin
            np_c       <= np_cnt;
            nn_c       <= nn_cnt;
            sp_c       <= sp_cnt;
            sn_c       <= sn_cnt;
            sp_close_c <= sp_close;
            sn_close_c <= sn_close;
        end

    // N and S: sums of the two edge counts, saturating at 4095 (a counter saturates only if the
    // sum is over 4095 anyway, so the flag is exact)
    assign n_sum = {1'b0, np_c} + {1'b0, nn_c};
    assign n_ovf = n_sum[12];
    assign n_sat = n_ovf ? 12'hfff : n_sum[11:0];
    assign s_sum = {1'b0, sp_c} + {1'b0, sn_c};
    assign s_ovf = s_sum[12];
    assign s_sat = s_ovf ? 12'hfff : s_sum[11:0];
    assign result_ok = flags_ok && sp_close_c && sn_close_c && gain_done &&
                       (n_sat >= 12'(N_FLOOR)) && (s_sat >= 12'(S_FLOOR));

    gadring_proc #(.S_NOM(S_NOM), .N_NOM(N_NOM), .Q_Q(Q_Q), .S_FLOOR(S_FLOOR),
                   .A_T(A_T_Q), .A_TT(A_TT_Q), .A_Z(A_Z_Q)) proc (
        .clk(clk), .rst_n(rst_c_n), .load(state == RUN && cyc == 5'd1),
        .trim_offset(off_r), .trim_slope(slope_r), .trim_code_s(scode_r),
        .done(gain_done), .gain(gain));
    gadring_corr_core #(.S_NOM(S_NOM), .Q_Q(Q_Q), .G_Q(G_Q), .H_Q(H_Q)) corr (
        .n(n_sat), .s(s_sat), .trim_offset(off_r), .trim_slope(slope_r), .gain(gain), .temp(temp_c));

    always_ff @(posedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            state   <= IDLE;
            cyc     <= '0;
            on      <= 1'b0;
            clr_n   <= 1'b0;
            gate    <= 1'b0;
            win_req <= 1'b0;
            off_r   <= '0;
            slope_r <= '0;
            scode_r <= '0;
            valid   <= 1'b0;
            timeout <= 1'b0;
            code_n  <= '0;
            code_s  <= '0;
            temp    <= '0;
            ovf     <= 1'b0;
            sovf    <= 1'b0;
        end else begin
            valid   <= 1'b0;
            timeout <= 1'b0;
            case (state)
                IDLE:
                    if (en && start) begin          // cycle -1 follows: rings on, settle
                        state <= SETTLE;
                        on    <= 1'b1;
                    end
                SETTLE: begin                       // end of cycle -1
                    state <= RUN;
                    cyc   <= 5'd0;
                end
                default: begin                      // RUN
                    case (cyc)
                        5'd0: begin                 // end of cycle 0
                            off_r   <= trim_offset;
                            slope_r <= trim_slope;
                            scode_r <= trim_code_s;
                            clr_n   <= 1'b1;
                            gate    <= 1'b1;
                            win_req <= 1'b1;
                            cyc     <= 5'd1;
                        end
                        5'd16: begin                // end of cycle 16: gate was open 16 clk
                            gate <= 1'b0;
                            cyc  <= 5'd17;
                        end
                        5'd17: begin                // end of cycle 17: result, next or idle
                            if (result_ok) begin
                                valid  <= 1'b1;
                                code_n <= n_sat;
                                code_s <= s_sat;
                                temp   <= temp_c;
                                ovf    <= n_ovf;
                                sovf   <= s_ovf;
                            end else begin
                                timeout <= 1'b1;
                            end
                            clr_n   <= 1'b0;
                            win_req <= 1'b0;
                            gate    <= 1'b0;
                            cyc     <= 5'd0;
                            if (!(en && start)) begin
                                state <= IDLE;
                                on    <= 1'b0;
                            end
                        end
                        default: cyc <= cyc + 5'd1;
                    endcase
                end
            endcase
        end

    assign en_t = on;
    assign en_z = on;

    // ---------------------------------------------------------------- z_clk domain: window
    logic [1:0]    zr_sync;
    logic          z_rst_n;
    logic [2:0]    win_req_z;
    logic [WB-1:0] w_cnt;
    logic          win_z;

    always_ff @(posedge z_clk or negedge clr_n)
        if (!clr_n) zr_sync <= 2'b00;
        else        zr_sync <= {zr_sync[0], 1'b1};
    assign z_rst_n = zr_sync[1];

    // window request synchroniser: cleared by clr_n itself, not held in the domain's reset, as
    // in gadring_edge_count
    always_ff @(posedge z_clk or negedge clr_n)
        if (!clr_n) win_req_z <= '0;
        else        win_req_z <= {win_req_z[1:0], win_req};

    always_ff @(posedge z_clk or negedge z_rst_n)
        if (!z_rst_n) begin
            w_cnt  <= '0;
            win_z  <= 1'b0;
            done_z <= 1'b0;
        end else if (win_req_z[2] && !done_z) begin   // window: exactly W_Z z_clk cycles
            if (!win_z) begin
                win_z <= 1'b1;
                w_cnt <= WB'(1);
            end else if (w_cnt == WB'(W_Z)) begin
                win_z  <= 1'b0;
                done_z <= 1'b1;
            end else begin
                w_cnt <= w_cnt + WB'(1);
            end
        end

    // ---------------------------------------------------------------- edge counters
    // S: z_clk edges, rising and falling, in the supply gate (16 clk).
    logic z_clk_n, t_clk_n;                         // inverted ring clocks: falling-edge counters
    logic sp_open, sn_open;                         // (the gate's opening: implied by its closing)
    assign z_clk_n = ~z_clk;
    assign t_clk_n = ~t_clk;

    gadring_edge_count s_rise (
        .ck(z_clk),   .clr_n(clr_n), .gate(gate),
        .cnt(sp_cnt), .ack_open(sp_open), .ack_close(sp_close));
    gadring_edge_count s_fall (
        .ck(z_clk_n), .clr_n(clr_n), .gate(gate),
        .cnt(sn_cnt), .ack_open(sn_open), .ack_close(sn_close));

    // N: t_clk edges, rising and falling, in the window (W_Z z_clk cycles).
    gadring_edge_count n_rise (
        .ck(t_clk),   .clr_n(clr_n), .gate(win_z),
        .cnt(np_cnt), .ack_open(ack_po), .ack_close(ack_pc));
    gadring_edge_count n_fall (
        .ck(t_clk_n), .clr_n(clr_n), .gate(win_z),
        .cnt(nn_cnt), .ack_open(ack_no), .ack_close(ack_nc));
endmodule
