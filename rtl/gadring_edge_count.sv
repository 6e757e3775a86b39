// Gadring edge counter: the rising edges of ck while a gate from another clock domain is open,
// 12 bits, saturating at 4095, with acknowledgements of the gate's opening and closing.
// gadring_ctrl has four, all this shape: t_clk and inverted t_clk (N, gated by the window),
// z_clk and inverted z_clk (S, gated by the supply gate). With ck inverted it counts falling edges.
//
//   clr_n      from a clk register: clears every flop here asynchronously (so a dead ring is
//              cleared too); released through a two-flop reset synchroniser in ck's domain.
//   gate       a level from another domain, taken in through a three-flop synchroniser, one flop
//              more than the reset synchroniser, so the counter is out of reset before a gate edge
//              can reach it. The synchroniser is cleared by clr_n itself, not held in the domain's
//              reset, so its latency is three ck edges at both ends of the gate: the count is the
//              number of ck edges within the gate, to within one where a gate edge meets a ck edge.
//   cnt        edges counted while the synchronised gate was high; holds at 4095.
//   ack_open   set at the first counted edge: the gate's opening was seen.
//   ack_close  set at the first edge after the synchronised gate fell (once ack_open is set): the
//              count is final. Each acknowledgement changes once a conversion, so it can be taken
//              into another domain as a level.
//   done       ack_open and the synchronised gate low: the count is final one edge before
//              ack_close says so; for use in ck's own domain (or its inverse's, half a period on).
`timescale 1ns/1ps
module gadring_edge_count (
    input  logic        ck,         // ring clock (inverted for falling edges)
    input  logic        clr_n,      // clear from clk, active low
    input  logic        gate,       // count while high (another domain)
    output logic [11:0] cnt,        // edges counted, saturating
    output logic        ack_open,   // gate opening seen
    output logic        ack_close,  // gate closing seen: cnt is final
    output logic        done        // the synchronised gate fell after opening: cnt is final
);
    logic [1:0] rst_sync;
    logic       rst_n;
    logic [2:0] gate_s;

    always_ff @(posedge ck or negedge clr_n)
        if (!clr_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_n = rst_sync[1];

    always_ff @(posedge ck or negedge clr_n)       // gate synchroniser
        if (!clr_n) gate_s <= '0;
        else        gate_s <= {gate_s[1:0], gate};

    // the edge at which the synchronised gate fell was the last one counted
    assign done = ack_open && !gate_s[2];

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            cnt       <= '0;
            ack_open  <= 1'b0;
            ack_close <= 1'b0;
        end else begin
            if (gate_s[2]) begin
                if (cnt != 12'hfff) cnt <= cnt + 12'd1;
                ack_open <= 1'b1;
            end else if (ack_open) begin
                ack_close <= 1'b1;
            end
        end
endmodule
