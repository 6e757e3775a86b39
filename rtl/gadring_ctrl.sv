// Gadring's conversion control: FSM, supply gate, window, counters, timeout and correction (doc/engine.md).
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
    input  logic [15:0] trim_curv,    // signed, QD: the supply curvature about S27, LSB 2^-20 count per S LSB^2
    input  logic [15:0] trim_sup_a,   // signed, A: the supply term's first coefficient, LSB 2^-22 per S LSB
    input  logic [15:0] trim_sup_b,   // signed, B: its second, LSB 2^-22 per S LSB per unit of z
    output logic        en_t,         // tring on
    output logic        en_z,         // zring and bias on
    output logic [11:0] code_n,       // N, tring edges (both) in W_Z zring cycles, saturating
    output logic [11:0] code_s,       // S, zring edges (both) in 16 clk, saturating
    output logic [15:0] temp,         // signed, LSB 2^-7 C
    output logic        valid,        // one clk cycle with each new result (from a falling clk edge)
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
    logic        fin;                     // high for the clk cycle after a conversion's cycle 17
    logic        rdy_c;                   // the engine's done, sampled at the end of cycle 17
    logic        t_arm_n;                 // low in cycles -1 and 0: the tring's stop is cleared
    logic        clr_n;                   // ring-domain clear: low from 17f to 0f, and in idle
    logic        eng_clr_n;               // engine clear: low from 0f to 1f
    logic        gate;                    // supply gate, 0f to 16f
    logic        win_req;                 // window request, 0f to 17f

    // results of the z_clk domain (still from the engine's done until its next clear)
    logic        [11:0] n_cap, s_cap;
    logic               n_ovf_c, s_ovf_c;
    logic signed [15:0] temp_z;
    logic               done_e;

    always_ff @(posedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            state <= IDLE;
            cyc   <= '0;
            on    <= 1'b0;
            fin   <= 1'b0;
            rdy_c <= 1'b0;
            t_arm_n <= 1'b0;
        end else begin
            fin   <= 1'b0;
            rdy_c <= done_e;
            case (state)
                IDLE: begin
                    t_arm_n <= 1'b0;
                    if (en && start) begin          // cycle -1 follows: rings on, settle
                        state <= SETTLE;
                        on    <= 1'b1;
                    end
                end
                SETTLE: begin                       // end of cycle -1
                    state <= RUN;
                    cyc   <= 5'd0;
                end
                default:                            // RUN
                    if (cyc == 5'd17) begin         // end of cycle 17: next or idle
                        fin     <= 1'b1;
                        cyc     <= 5'd0;
                        t_arm_n <= 1'b0;
                        if (!(en && start)) begin
                            state <= IDLE;
                            on    <= 1'b0;
                        end
                    end else begin
                        cyc     <= cyc + 5'd1;
                        t_arm_n <= 1'b1;
                    end
            endcase
        end

    // the falling-edge half: the trims, the clears, the gate, the window request and the results
    logic in_run;
    assign in_run = (state == RUN);
    always_ff @(negedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            clr_n     <= 1'b0;
            eng_clr_n <= 1'b0;
            gate      <= 1'b0;
            win_req   <= 1'b0;
            valid     <= 1'b0;
            timeout   <= 1'b0;
            code_n    <= '0;
            code_s    <= '0;
            temp      <= '0;
            ovf       <= 1'b0;
            sovf      <= 1'b0;
        end else begin
            valid   <= 1'b0;
            timeout <= 1'b0;
            if (fin) begin                          // the conversion that ended at the rising edge
                if (rdy_c && (n_cap >= 12'(N_FLOOR)) && (s_cap >= 12'(S_FLOOR))) begin
                    valid  <= 1'b1;
                    code_n <= n_cap;
                    code_s <= s_cap;
                    temp   <= temp_z;
                    ovf    <= n_ovf_c;
                    sovf   <= s_ovf_c;
                end else begin
                    timeout <= 1'b1;
                end
            end
            if (!in_run) begin
                clr_n   <= 1'b0;
                gate    <= 1'b0;
                win_req <= 1'b0;
            end else case (cyc)
                5'd0: begin                         // 0f: counters released, gate, window
                    clr_n     <= 1'b1;
                    gate      <= 1'b1;
                    win_req   <= 1'b1;
                    eng_clr_n <= 1'b0;
                end
                5'd1:  eng_clr_n <= 1'b1;           // 1f: the engine starts: the gain from the pins
                5'd16: gate <= 1'b0;                // 16f: the gate was open 16 clk
                5'd17: begin                        // 17f: counts taken (or never will be): clear
                    clr_n   <= 1'b0;
                    win_req <= 1'b0;
                end
                default: ;
            endcase
        end

    assign en_z = on;

    // ---------------------------------------------------------------- z_clk domain: window
    logic [1:0]    zr_sync;
    logic          z_rst_n;
    logic [2:0]    win_req_z;
    logic [WB-1:0] w_cnt;
    logic          win_z, done_z;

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
    logic [11:0] np_cnt, nn_cnt, sp_cnt, sn_cnt;    // ring-domain counters
    logic        ack_po, ack_pc, ack_no, ack_nc;  // N counters: open and close acknowledgements
    logic        sp_done, sn_done;                // S counters: count final (their own domain)
    logic        z_clk_n, t_clk_n;                  // inverted ring clocks: falling-edge counters
    assign z_clk_n = ~z_clk;
    assign t_clk_n = ~t_clk;

    gadring_edge_count s_rise (
        .ck(z_clk),   .clr_n(clr_n), .gate(gate),
        .cnt(sp_cnt), .ack_open(), .ack_close(), .done(sp_done));
    gadring_edge_count s_fall (
        .ck(z_clk_n), .clr_n(clr_n), .gate(gate),
        .cnt(sn_cnt), .ack_open(), .ack_close(), .done(sn_done));

    // N: t_clk edges, rising and falling, in the window (W_Z z_clk cycles).
    gadring_edge_count n_rise (
        .ck(t_clk),   .clr_n(clr_n), .gate(win_z),
        .cnt(np_cnt), .ack_open(ack_po), .ack_close(ack_pc), .done());
    gadring_edge_count n_fall (
        .ck(t_clk_n), .clr_n(clr_n), .gate(win_z),
        .cnt(nn_cnt), .ack_open(ack_no), .ack_close(ack_nc), .done());

    // ---------------------------------------------------------------- z_clk domain: counts final
    // The t_clk counters' closing acknowledgements in z_clk (two-flop synchronisers, cleared by
    // clr_n); with the window's end, N is final and the tring may stop. S is final once both S
    // counters' synchronised gates fell (the falling-edge one is read half a period later).
    logic [1:0] ackp_z, ackn_z;
    logic       n_final, s_final;
    always_ff @(posedge z_clk or negedge clr_n)
        if (!clr_n) begin
            ackp_z <= 2'b00;
            ackn_z <= 2'b00;
        end else begin
            ackp_z <= {ackp_z[0], ack_pc};
            ackn_z <= {ackn_z[0], ack_nc};
        end
    assign n_final = done_z && ackp_z[1] && ackn_z[1];
    assign s_final = sp_done && sn_done;

    // the tring stops once N is final, and starts again with the next conversion's cycle 0 (or -1)
    logic t_off;
    always_ff @(posedge z_clk or negedge t_arm_n)
        if (!t_arm_n)     t_off <= 1'b0;
        else if (n_final) t_off <= 1'b1;
    assign en_t = on && !t_off;

    // N and S: sums of the two edge counts, saturating at 4095 (a counter saturates only if the
    // sum is over 4095 anyway, so the flag is exact), taken once both are final
    logic [12:0] n_sum, s_sum;
    assign n_sum = {1'b0, np_cnt} + {1'b0, nn_cnt};
    assign s_sum = {1'b0, sp_cnt} + {1'b0, sn_cnt};

    logic [1:0] er_sync;                  // the engine's reset, released in z_clk
    logic       e_rst_n, cap;
    always_ff @(posedge z_clk or negedge eng_clr_n)
        if (!eng_clr_n) er_sync <= 2'b00;
        else            er_sync <= {er_sync[0], 1'b1};
    assign e_rst_n = er_sync[1];

    always_ff @(posedge z_clk or negedge e_rst_n)
        if (!e_rst_n) cap <= 1'b0;
        else if (n_final && s_final) cap <= 1'b1;
    always_ff @(posedge z_clk or negedge rst_c_n)
        if (!rst_c_n) begin
            n_cap   <= '0;
            s_cap   <= '0;
            n_ovf_c <= 1'b0;
            s_ovf_c <= 1'b0;
        end else if (!cap && n_final && s_final) begin
            n_cap   <= n_sum[12] ? 12'hfff : n_sum[11:0];
            s_cap   <= s_sum[12] ? 12'hfff : s_sum[11:0];
            n_ovf_c <= n_sum[12];
            s_ovf_c <= s_sum[12];
        end

    gadring_engine #(.S_NOM(S_NOM), .N_NOM(N_NOM), .G_Q(G_Q), .S_FLOOR(S_FLOOR),
                     .A_T(A_T_Q), .A_TT(A_TT_Q), .A_Z(A_Z_Q)) engine (
        .ck(z_clk), .rst_n(e_rst_n), .hard_rst_n(rst_c_n), .trim_offset(trim_offset),
        .trim_slope(trim_slope), .trim_code_s(trim_code_s), .trim_curv(trim_curv), .trim_sup_a(trim_sup_a),
        .trim_sup_b(trim_sup_b), .counts_ok(cap), .n(n_cap), .s(s_cap),
        .gain(), .const_ok(), .done(done_e), .temp(temp_z));
endmodule
