// Logic bench of gadring_ctrl with behavioural rings (doc/benches.md).
`timescale 1ns/1ps
module gadring_ctrl_tb;
`include "gadring_params.svh"

    // ------------------------------------------------------------------ DUT
    logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0;
    logic        t_clk = 1'b0, z_clk = 1'b0;
    logic [19:0] trim_offset = '0;
    logic [15:0] trim_slope = '0;
    logic [11:0] trim_code_s = '0;
    logic [15:0] trim_curv = '0, trim_sup_a = '0, trim_sup_b = '0;
    wire         en_t, en_z, valid, ovf, sovf, timeout;
    wire  [11:0] code_n, code_s;
    wire  [15:0] temp;

    gadring_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .t_clk(t_clk), .z_clk(z_clk),
        .trim_offset(trim_offset), .trim_slope(trim_slope), .trim_code_s(trim_code_s),
        .trim_curv(trim_curv), .trim_sup_a(trim_sup_a), .trim_sup_b(trim_sup_b),
        .en_t(en_t), .en_z(en_z), .code_n(code_n), .code_s(code_s), .temp(temp), .valid(valid),
        .ovf(ovf), .sovf(sovf), .timeout(timeout));

    always #500 clk = ~clk;                       // 1 MHz bench clock

    // ------------------------------------------------------------------ behavioural rings
    localparam int RUN = 0, STUCK_HI = 1, STUCK_LO = 2;
    localparam realtime NEVER = 1.0e15;
    localparam realtime T_HALF_TYP = 3.641;       // f_T = 137.32 MHz (exact in ps)
    localparam realtime Z_HALF_TYP = 7.851;       // f_Z = 63.686 MHz
    int      t_mode = RUN, z_mode = RUN;
    realtime t_half = T_HALF_TYP, z_half = Z_HALF_TYP;
    realtime t_stop = NEVER, z_stop = NEVER;      // the ring stops (holds its level) from then on

    // A ring runs while enabled; off it rests low; stuck, it holds its level whatever EN does.
    always begin
        if (en_t && t_mode == RUN && $realtime < t_stop) begin
            #(t_half);
            if (en_t && t_mode == RUN && $realtime < t_stop) t_clk = ~t_clk;
        end else begin
            if (t_mode == STUCK_HI)                         t_clk = 1'b1;
            else if (t_mode == STUCK_LO || !en_t)           t_clk = 1'b0;
            #1;
        end
    end
    always begin
        if (en_z && z_mode == RUN && $realtime < z_stop) begin
            #(z_half);
            if (en_z && z_mode == RUN && $realtime < z_stop) z_clk = ~z_clk;
        end else begin
            if (z_mode == STUCK_HI)                         z_clk = 1'b1;
            else if (z_mode == STUCK_LO || !en_z)           z_clk = 1'b0;
            #1;
        end
    end

    // ------------------------------------------------------------------ monitors
    int      v_cnt, to_cnt, ent_fall, enz_fall, bad_width;
    realtime v_time[0:63];
    realtime rise_t;
    logic [11:0] v_n[0:63], v_s[0:63];
    logic [15:0] v_temp[0:63];
    logic        v_ovf[0:63], v_sovf[0:63];

    always @(posedge valid) begin
        rise_t = $realtime;
        if (v_cnt < 64) v_time[v_cnt] = $realtime;
    end
    always @(negedge valid) if ($realtime - rise_t != 1000.0) bad_width++;
    always @(posedge clk) begin                  // results, sampled at the rising edges (they change at falling ones)
        if (valid) begin
            if (v_cnt < 64) begin
                v_n[v_cnt] = code_n; v_s[v_cnt] = code_s; v_temp[v_cnt] = temp;
                v_ovf[v_cnt] = ovf;  v_sovf[v_cnt] = sovf;
            end
            v_cnt++;
        end
        if (timeout) to_cnt++;
    end
    always @(negedge en_t) ent_fall++;
    realtime done_t;                             // the engine's done, last seen rising
    always @(posedge dut.done_e) done_t = $realtime;
    always @(negedge en_z) enz_fall++;

    task automatic clear_monitors();
        v_cnt = 0; to_cnt = 0; ent_fall = 0; enz_fall = 0; bad_width = 0;
    endtask

    // ------------------------------------------------------------------ bookkeeping
    int passed = 0, failed = 0;
    task automatic report(input bit ok, input string name, input string why);
        if (ok) begin passed++; $display("PASS %s: %s", name, why); end
        else    begin failed++; $display("FAIL %s: %s", name, why); end
    endtask

    localparam int ENGINE_CYCLES = 80;            // reset to done with the counts final at once (doc/engine.md)

    // ------------------------------------------------------------------ reference law
    // Plain integer arithmetic, 128-bit signed, from the law of doc/engine.md: no clamp or width
    // but those that the law itself holds.
    function automatic longint clampv(input logic signed [127:0] v, input longint lo, input longint hi);
        if (v < lo) return lo;
        if (v > hi) return hi;
        return longint'(v);
    endfunction
    // the signed value of v's low w bits
    function automatic longint wrapv(input logic signed [127:0] v, input int w);
        logic signed [127:0] m;
        m = v & ((128'sd1 <<< w) - 1);
        return longint'((m >= (128'sd1 <<< (w - 1))) ? m - (128'sd1 <<< w) : m);
    endfunction
    function automatic longint ref_gain(input longint off, input longint slope, input longint code,
            input longint s_nom, input longint n_nom, input longint s_floor,
            input longint a_t, input longint a_tt, input longint a_z);
        logic signed [127:0] n27, nq, ns16, ptq, pzq, pt, pz, g;
        if (code < s_floor) return 16384;
        n27  = 128'(off) - ((128'(slope) * code) >>> 6);
        nq   = clampv(n27, 0, 262143) >>> 2;
        ns16 = 128'(16) * n_nom * s_nom;
        ptq  = ((128'sd1 <<< 41) + ns16 / 2) / ns16;
        pzq  = ((128'sd1 <<< 26) + s_nom / 2) / s_nom;
        pt   = clampv(((((nq * code) >>> 11) * ptq) >>> 18) - 4096, -1024, 1024);
        pz   = clampv(((128'(code) * pzq) >>> 14) - 4096, -1024, 1024);
        g    = 16384 + ((128'(a_t) * pt) >>> 10) + ((128'(a_tt) * ((pt * pt) >>> 6)) >>> 16) + ((128'(a_z) * pz) >>> 10);
        return clampv(g, 8192, 32767);
    endfunction
    function automatic logic signed [15:0] ref_corr(input longint n, input longint s, input longint off,
            input longint slope, input longint code, input longint curv, input longint sa, input longint sb,
            input longint gain, input longint s_nom, input longint s_floor, input longint g_q);
        logic signed [127:0] s27, ds, num, mag, q, m0, z, az, bz, w, f, d, m, t;
        s27 = (code < s_floor) ? s_nom : code;
        ds  = s - s27;
        num = 128'(off) - (128'(n) <<< 6) - ((128'(slope) * s) >>> 6) - ((128'(curv) * ds * ds) >>> 14);
        if (n == 0) return (num == 0) ? 16'sd3456 : (num < 0 ? -16'sd32768 : 16'sd32767);
        mag = num < 0 ? -num : num;
        if ((mag >>> 7) >= n) return num < 0 ? -16'sd32768 : 16'sd32767;
        q  = (mag <<< 10) / n;
        m0 = (q * gain) >>> 14;
        z  = num < 0 ? (ds <<< 7) - m0 : (ds <<< 7) + m0;
        az = (z < 0 ? -z : z) & 128'hfffff;
        bz = (128'(sb) * az) >>> 16;
        w  = wrapv(z < 0 ? 128'(sa) - bz : 128'(sa) + bz, 19);
        f  = wrapv((w * (ds < 0 ? -ds : ds)) >>> 6, 19);
        d  = (f * m0) >>> 16;
        m  = (ds < 0 ? m0 - d : m0 + d) & 128'hfffff;
        t  = 3456 + (((num < 0 ? -128'(g_q) : 128'(g_q)) * m) >>> 17);
        return 16'(clampv(t, -32768, 32767));
    endfunction

    // the project's constants: the gain from the pins, and the reading
    function automatic longint ref_gain_p(input longint off, input longint slope, input longint code);
        return ref_gain(off, slope, code, S_NOM, N_NOM, S_FLOOR, A_T_Q, A_TT_Q, A_Z_Q);
    endfunction
    function automatic logic signed [15:0] ref_temp(input longint n, input longint s,
            input longint off, input longint slope, input longint code,
            input longint curv, input longint sa, input longint sb);
        return ref_corr(n, s, off, slope, code, curv, sa, sb, ref_gain_p(off, slope, code), S_NOM, S_FLOOR, G_Q);
    endfunction

    // the offset pin of a die whose trim point counts n at code s: C27 = 64 n + k s
    function automatic longint d_ref(input longint n, input longint s, input longint slope);
        return (n <<< 6) + ((slope * s) >>> 6);
    endfunction

    // ------------------------------------------------------------------ correction engines
    // the engine with the project's constants (e0, the one gadring_ctrl builds) and five more
    // sets, the widths' extremes among them (|G_Q| < 2^18, A_* 18 bits, S_NOM above 512 and N_NOM
    // S_NOM above 2^20: the engine's operand widths), each on its own clock; counts_ok is high from
    // the start, so each computes the gain and then the reading
    logic [11:0] cn, cs, ccode;
    logic signed [19:0] coff;
    logic signed [15:0] cslope, ccurv, csa, csb;
    localparam int NE = 6;
    wire signed [15:0] et[0:NE-1];
    wire        [14:0] eg[0:NE-1];
    wire      [NE-1:0] edone, eok;
    logic eclk = 1'b0, erst_n = 1'b0;
    always #2 eclk = ~eclk;                       // the engines' own clock in these checks
    longint es_nom[0:NE-1]   = '{S_NOM, 1800, 513, 4095, 2047, 1000};
    longint en_nom[0:NE-1]   = '{N_NOM, 2500, 2100, 4095, 2000, 3000};
    longint eg_q[0:NE-1]     = '{G_Q, 95000, -80000, 0, 262143, -262143};
    longint es_floor[0:NE-1] = '{S_FLOOR, 512, 0, 4095, 600, 512};
    longint ea_t[0:NE-1]     = '{A_T_Q, 30000, -131072, 131071, 0, -5000};
    longint ea_tt[0:NE-1]    = '{A_TT_Q, -50000, 131071, -131072, 0, 20000};
    longint ea_z[0:NE-1]     = '{A_Z_Q, 9000, -131072, 131071, 0, 3000};
    gadring_engine #(.S_NOM(S_NOM), .N_NOM(N_NOM), .G_Q(G_Q), .S_FLOOR(S_FLOOR),
                     .A_T(A_T_Q), .A_TT(A_TT_Q), .A_Z(A_Z_Q)) e0 (
        .ck(eclk), .rst_n(erst_n), .hard_rst_n(1'b1), .trim_offset(coff), .trim_slope(cslope), .trim_code_s(ccode),
        .trim_curv(ccurv), .trim_sup_a(csa), .trim_sup_b(csb),
        .counts_ok(1'b1), .n(cn), .s(cs), .gain(eg[0]), .const_ok(eok[0]), .done(edone[0]), .temp(et[0]));
    gadring_engine #(.S_NOM(1800), .N_NOM(2500), .G_Q(95000), .S_FLOOR(512),
                     .A_T(30000), .A_TT(-50000), .A_Z(9000)) e1 (
        .ck(eclk), .rst_n(erst_n), .hard_rst_n(1'b1), .trim_offset(coff), .trim_slope(cslope), .trim_code_s(ccode),
        .trim_curv(ccurv), .trim_sup_a(csa), .trim_sup_b(csb),
        .counts_ok(1'b1), .n(cn), .s(cs), .gain(eg[1]), .const_ok(eok[1]), .done(edone[1]), .temp(et[1]));
    gadring_engine #(.S_NOM(513), .N_NOM(2100), .G_Q(-80000), .S_FLOOR(0),
                     .A_T(-131072), .A_TT(131071), .A_Z(-131072)) e2 (
        .ck(eclk), .rst_n(erst_n), .hard_rst_n(1'b1), .trim_offset(coff), .trim_slope(cslope), .trim_code_s(ccode),
        .trim_curv(ccurv), .trim_sup_a(csa), .trim_sup_b(csb),
        .counts_ok(1'b1), .n(cn), .s(cs), .gain(eg[2]), .const_ok(eok[2]), .done(edone[2]), .temp(et[2]));
    gadring_engine #(.S_NOM(4095), .N_NOM(4095), .G_Q(0), .S_FLOOR(4095),
                     .A_T(131071), .A_TT(-131072), .A_Z(131071)) e3 (
        .ck(eclk), .rst_n(erst_n), .hard_rst_n(1'b1), .trim_offset(coff), .trim_slope(cslope), .trim_code_s(ccode),
        .trim_curv(ccurv), .trim_sup_a(csa), .trim_sup_b(csb),
        .counts_ok(1'b1), .n(cn), .s(cs), .gain(eg[3]), .const_ok(eok[3]), .done(edone[3]), .temp(et[3]));
    gadring_engine #(.S_NOM(2047), .N_NOM(2000), .G_Q(262143), .S_FLOOR(600),
                     .A_T(0), .A_TT(0), .A_Z(0)) e4 (
        .ck(eclk), .rst_n(erst_n), .hard_rst_n(1'b1), .trim_offset(coff), .trim_slope(cslope), .trim_code_s(ccode),
        .trim_curv(ccurv), .trim_sup_a(csa), .trim_sup_b(csb),
        .counts_ok(1'b1), .n(cn), .s(cs), .gain(eg[4]), .const_ok(eok[4]), .done(edone[4]), .temp(et[4]));
    gadring_engine #(.S_NOM(1000), .N_NOM(3000), .G_Q(-262143), .S_FLOOR(512),
                     .A_T(-5000), .A_TT(20000), .A_Z(3000)) e5 (
        .ck(eclk), .rst_n(erst_n), .hard_rst_n(1'b1), .trim_offset(coff), .trim_slope(cslope), .trim_code_s(ccode),
        .trim_curv(ccurv), .trim_sup_a(csa), .trim_sup_b(csb),
        .counts_ok(1'b1), .n(cn), .s(cs), .gain(eg[5]), .const_ok(eok[5]), .done(edone[5]), .temp(et[5]));

    // one run of every engine on the present pins and counts: reset, then 100 cycles (the gain
    // and the reading take ENGINE_CYCLES at most); each engine's gain taken when its constants are
    // final (the register then serves the reading); counts an engine not done, and keeps the most
    // cycles that e0 took
    int enotdone = 0, ecycles = 0;
    longint egain[0:NE-1];
    for (genvar v = 0; v < NE; v++) begin : gain_at_ok
        always @(posedge eok[v]) egain[v] = eg[v];
    end
    task automatic run_engines();
        int c;
        @(negedge eclk) erst_n = 1'b0;
        @(negedge eclk) erst_n = 1'b1;
        c = 0;
        while (!edone[0] && c < 100) begin @(negedge eclk); c++; end
        if (c > ecycles) ecycles = c;
        repeat (100 - c) @(negedge eclk);
        if (edone !== {NE{1'b1}}) enotdone++;
    endtask

    task automatic corr_check();
        int seed = 12345;
        int bad[0:NE-1], pbad[0:NE-1], sat[0:NE-1], pclamp[0:NE-1], active;
        longint gmin[0:NE-1], gmax[0:NE-1];
        string first[0:NE-1], pfirst[0:NE-1];
        longint n, s, off, slope, code, curv, sa, sb, e, g;
        int nvec = 0;
        active = 0;
        for (int v = 0; v < NE; v++) begin
            bad[v] = 0; pbad[v] = 0; sat[v] = 0; pclamp[v] = 0; first[v] = ""; pfirst[v] = "";
            gmin[v] = 1 << 20; gmax[v] = 0;
        end
        for (int i = 0; i < 800; i++) begin
            case (i % 4)
                0: begin                          // anything
                    n = $urandom(seed) % 4096; s = $urandom % 4096;
                    slope = $signed(16'($urandom)); off = $signed(20'($urandom));
                    code = $urandom % 4096;
                    curv = $signed(16'($urandom)); sa = $signed(16'($urandom)); sb = $signed(16'($urandom));
                end
                1: begin                          // small n
                    n = $urandom % 64; s = $urandom % 4096;
                    slope = $signed(16'($urandom)); off = $signed(20'($urandom));
                    code = $urandom % 4096;
                    curv = $signed(16'($urandom)); sa = $signed(16'($urandom)); sb = $signed(16'($urandom));
                end
                default: begin                    // realistic: offset near this die's trim point,
                    n = 1500 + $urandom % 2500;   // the supply code near the process register
                    code = 700 + $urandom % 2800;
                    s = code + longint'($urandom % 801) - 400;
                    slope = -longint'($urandom % 16000);
                    off = d_ref(n + longint'($urandom % 1201) - 600, code, slope);
                    if (off > 524287) off = 524287;
                    if (off < -524288) off = -524288;
                    curv = -longint'($urandom % 8000);
                    sa = $urandom % 16000;
                    sb = $urandom % 24000;
                end
            endcase
            if (i < 16) begin                     // edge vectors
                n = (i % 3 == 0) ? 0 : (i % 3 == 1) ? 1 : 4095;
                s = (i % 2) ? 4095 : 0;
                slope = (i < 8) ? -32768 : 32767;
                off = (i % 4 < 2) ? -524288 : 524287;
                code = (i % 4 == 0) ? 0 : (i % 4 == 1) ? 4095 : (i % 4 == 2) ? S_FLOOR : S_FLOOR - 1;
                curv = (i % 4 < 2) ? -32768 : 32767; sa = (i % 3 == 0) ? 32767 : -32768; sb = (i % 2) ? 32767 : -32768;
                if (i == 0) begin off = 0; slope = 0; s = 0; curv = 0; sa = 0; sb = 0; end   // 0/0
            end
            cn = n; cs = s; coff = off; cslope = slope; ccode = code; ccurv = curv; csa = sa; csb = sb;
            run_engines();
            nvec++;
            if (sa != 0 || sb != 0) active++;
            for (int v = 0; v < NE; v++) begin
                g = ref_gain(off, slope, code, es_nom[v], en_nom[v], es_floor[v], ea_t[v], ea_tt[v], ea_z[v]);
                if (g == 8192 || g == 32767) pclamp[v]++;
                if (g < gmin[v]) gmin[v] = g;
                if (g > gmax[v]) gmax[v] = g;
                if (egain[v] != g) begin
                    if (pbad[v] == 0)
                        pfirst[v] = $sformatf("off=%0d slope=%0d code=%0d: got %0d, want %0d",
                                              off, slope, code, egain[v], g);
                    pbad[v]++;
                end
                e = ref_corr(n, s, off, slope, code, curv, sa, sb, g, es_nom[v], es_floor[v], eg_q[v]);
                if (e == 32767 || e == -32768) sat[v]++;
                if (longint'(et[v]) != e) begin
                    if (bad[v] == 0)
                        first[v] = $sformatf("n=%0d s=%0d off=%0d slope=%0d code=%0d curv=%0d a=%0d b=%0d: got %0d, want %0d",
                                             n, s, off, slope, code, curv, sa, sb, et[v], e);
                    bad[v]++;
                end
            end
        end
        for (int v = 0; v < NE; v++) begin
            string why;
            if (bad[v] == 0)
                why = $sformatf("%0d vectors equal the integer reference, %0d of them saturated, %0d with the supply term's pins set (S_NOM=%0d G_Q=%0d)",
                                nvec, sat[v], active, es_nom[v], eg_q[v]);
            else
                why = $sformatf("%0d of %0d differ, first %s", bad[v], nvec, first[v]);
            report(bad[v] == 0, $sformatf("corr_reference_%0d", v), why);
        end
        for (int v = 0; v < NE; v++) begin
            string why;
            if (pbad[v] == 0)
                why = $sformatf("%0d gains equal the integer reference, %0d of them clamped (S_NOM=%0d N_NOM=%0d S_FLOOR=%0d A_T=%0d A_TT=%0d A_Z=%0d, gains %0d to %0d)",
                                nvec, pclamp[v], es_nom[v], en_nom[v], es_floor[v], ea_t[v], ea_tt[v], ea_z[v], gmin[v], gmax[v]);
            else
                why = $sformatf("%0d of %0d differ, first %s", pbad[v], nvec, pfirst[v]);
            report(pbad[v] == 0, $sformatf("gain_reference_%0d", v), why);
        end
        report(enotdone == 0 && ecycles <= ENGINE_CYCLES, "engine_cycles",
               $sformatf("%0d runs of %0d found an engine not done 100 cycles after its reset; e0 took at most %0d cycles (at most %0d)",
                         enotdone, nvec, ecycles, ENGINE_CYCLES));
    endtask

    // Dies of unequal process codes, in both directions, through the project's engine: each
    // process code on either side of typical's, the gain and the reading against the reference.
    // With the law's constants nonzero, a swapped sign or a factor of 2 on a process term moves
    // the gain, so the case also asks that each die's gain differs from 1.
    task automatic process_directions();
        // {N27, S27}: N27 S27 and S27 against typical's, both sides, never equal
        longint dies[0:3][0:1] = '{'{2538, 1184}, '{1981, 1835}, '{2600, 1400}, '{2000, 1560}};
        longint slope, off, code, g, n;
        logic signed [15:0] e;
        bit ok;
        for (int i = 0; i < 4; i++) begin
            slope = -7000;
            code  = dies[i][1];
            off   = d_ref(dies[i][0], code, slope);
            n     = dies[i][0] * 95 / 100;        // a reading above 27 C
            cn = n; cs = code; coff = off; cslope = slope; ccode = code; ccurv = -2400; csa = 5800; csb = 7900;
            run_engines();
            g = ref_gain_p(off, slope, code);
            e = ref_temp(n, code, off, slope, code, -2400, 5800, 7900);
            ok = (egain[0] == g) && (et[0] == e) && (g != 16384);
            report(ok, $sformatf("process_die_%0d", i),
                   $sformatf("N27=%0d S27=%0d (p_t %+.4f, p_z %+.4f): gain %0d (reference %0d, 16384 is 1), temp %0d (reference %0d)",
                             dies[i][0], code, real'(dies[i][0] * code) / real'(N_NOM * S_NOM) - 1.0,
                             real'(code) / real'(S_NOM) - 1.0, egain[0], g, et[0], e));
        end
    endtask

    // The supply term at the ends of the reading and of the supply code, through the project's
    // engine: the rows' slow and fast dies' codes, readings near x = +-0.25 and +0.96, and up to
    // 4095 counts, supply codes 15 % under and over the trim's, and at 512 and 4095; each against
    // the reference, and the term's sign: on a hot die, a supply code over the trim's reads higher
    // than the same counts with the term's pins at 0.
    task automatic supply_term_ends();
        longint dies[0:1][0:3] = '{'{2538, 1184, 5820, 5900}, '{1981, 1835, 5200, 9300}};  // N27 S27 A B
        longint slope, off, code, n, s, g, sa, sb;
        longint ns[0:3], ss[0:3];
        logic signed [15:0] e, e0;
        int bad, moved, checked;
        string first;
        bad = 0; moved = 0; checked = 0; first = "";
        for (int i = 0; i < 2; i++) begin
            slope = (i == 0) ? -12818 : -6000;
            code  = dies[i][1];
            sa    = dies[i][2];
            sb    = dies[i][3];
            off   = d_ref(dies[i][0], code, slope);
            ns = '{dies[i][0] * 80 / 100, dies[i][0] * 113 / 100, dies[i][0] * 51 / 100, 4095};
            ss = '{code * 85 / 100, code * 115 / 100, 512, 4095};
            for (int a = 0; a < 4; a++) for (int b = 0; b < 4; b++) begin
                n = ns[a]; s = ss[b];
                cn = n; cs = s; coff = off; cslope = slope; ccode = code; ccurv = -2 * slope * 256 / code; csa = sa; csb = sb;
                run_engines();
                g = ref_gain_p(off, slope, code);
                e = ref_corr(n, s, off, slope, code, ccurv, sa, sb, g, S_NOM, S_FLOOR, G_Q);
                checked++;
                if (et[0] != e) begin
                    if (bad == 0) first = $sformatf("die %0d n=%0d s=%0d: got %0d, want %0d", i, n, s, et[0], e);
                    bad++;
                end
                e0 = ref_corr(n, s, off, slope, code, ccurv, 0, 0, g, S_NOM, S_FLOOR, G_Q);
                if (a == 0 && b == 1 && e > e0) moved++;   // hot, supply code high: the term raises the reading
            end
        end
        if (bad != 0) first = {", first ", first};
        report(bad == 0 && moved == 2, "supply_term_ends",
               $sformatf("%0d readings at the ends of x and of S against the reference, %0d differ%s; the term raises a hot reading at a high supply code on %0d of 2 dies",
                         checked, bad, first, moved));
    endtask

    // ------------------------------------------------------------------ stimulus helpers
    realtime t_go;                                // the clk edge that saw start (cycle -1 begins)

    task automatic pulse_start();                 // a one-cycle start pulse, from idle
        @(negedge clk) start = 1'b1;
        @(posedge clk) t_go = $realtime;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic restore_rings();
        t_mode = RUN; z_mode = RUN; t_half = T_HALF_TYP; z_half = Z_HALF_TYP;
        t_stop = NEVER; z_stop = NEVER;
    endtask

    // The rings' half periods as the simulator runs them: delays round to the 1 ps precision.
    function automatic real ps(input realtime half);
        return $floor(half * 1000.0 + 0.5) / 1000.0;
    endfunction
    function automatic real n_expect();
        return 2.0 * W_Z * ps(z_half) / ps(t_half);
    endfunction
    function automatic real s_expect();           // z_clk edges, rising and falling, in 16 us
        return 16000.0 / ps(z_half);
    endfunction

    // One pulsed conversion with the rings as set; waits 40 us.
    task automatic one_conversion();
        clear_monitors();
        pulse_start();
        #40000;
    endtask

    // A pulsed conversion with a dead ring, after a good one that leaves real counts behind.
    task automatic dead_case(input string name);
        report(v_cnt == 0 && to_cnt == 1 && !en_t && !en_z,
               name, $sformatf("valid %0d times, timeout %0d times, rings %s afterwards",
                               v_cnt, to_cnt, (en_t || en_z) ? "on" : "off"));
    endtask

    // ------------------------------------------------------------------ the cases
    real ne, se;
    logic signed [15:0] tref, tref2, tunc;
    longint  pr_gain;
    longint  pr_code[0:3] = '{0, S_FLOOR - 1, S_FLOOR, 4095};
    bit      pr_comp[0:3] = '{1'b0, 1'b0, 1'b1, 1'b1};
    string   pr_name[0:3] = '{"trim_code_s_zero", "trim_code_s_below_floor", "trim_code_s_floor", "trim_code_s_4095"};
    bit ok;
    int held_fall;
    realtime zs_half[0:5] = '{11.905, 9.5, 6.25, 4.167, 4.0, 3.9};  // 42 to 128 MHz
    realtime zs_stop[0:2] = '{15000.0, 17300.0, 17900.0};  // from the clk edge that saw start
    string   zs_name[0:2] = '{"zring_stops_in_gate_15us", "zring_stops_in_gate_17p3us", "zring_stops_after_gate_17p9us"};
    string   why;
    string names[0:5] = '{"tring_stuck_high", "tring_stuck_low", "tring_stops_mid_window",
                          "zring_stuck_high", "zring_stuck_low", "zring_stops_mid_window"};

    initial begin : main
        // correction and process gain against the reference
        corr_check();
        process_directions();
        supply_term_ends();

        // realistic trims: k = -150/4096 count per S LSB, C27 a little below this D (S = 2038,
        // both z_clk edges in 16 us at the typical ring)
        trim_slope  = -16'sd150;
        trim_offset = 20'(d_ref(2560, 2038, -150));
        trim_code_s = 12'd2038;                   // the process register: this die's S at its trim
        trim_curv   = -16'sd38;                   // QD = 2 k / S27
        trim_sup_a  = 16'sd5000;                  // the supply term
        trim_sup_b  = 16'sd7000;
        en = 1'b1;
        #2300 rst_n = 1'b1;
        #5000;

        // idle: rings off
        report(!en_t && !en_z && valid == 0 && timeout == 0, "idle_after_reset",
               $sformatf("en_t=%0b en_z=%0b with start low", en_t, en_z));

        // 1. normal conversion, pulsed start
        one_conversion();
        ne = n_expect(); se = s_expect();
        if (v_cnt >= 1) begin
            tref = ref_temp(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), trim_code_s, $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b));
            ok = (v_cnt == 1) && (real'(v_n[0]) >= ne - 2.0) && (real'(v_n[0]) <= ne + 2.0) &&
                 (real'(v_s[0]) >= se - 1.0) && (real'(v_s[0]) <= se + 1.0) &&
                 ($signed(v_temp[0]) == tref) && !v_ovf[0] && !v_sovf[0] && to_cnt == 0;
            report(ok, "normal_conversion",
                   $sformatf("N=%0d (expect %.2f +-2), S=%0d (expect %.2f +-1), temp=%0d = %.3f C (reference %0d), ovf=%0b sovf=%0b",
                             v_n[0], ne, v_s[0], se, $signed(v_temp[0]), $signed(v_temp[0]) / 128.0,
                             tref, v_ovf[0], v_sovf[0]));
            report(v_time[0] - t_go == 19500.0, "start_to_valid",
                   $sformatf("%.3f us from the clk edge that saw start, in idle (19.5 expected)",
                             (v_time[0] - t_go) / 1000.0));
        end else begin
            report(1'b0, "normal_conversion", $sformatf("no valid (timeout %0d)", to_cnt));
            report(1'b0, "start_to_valid", "no valid");
        end
        report(v_cnt == 1 && to_cnt == 0 && bad_width == 0 && enz_fall == 1 && ent_fall == 1 && !en_t && !en_z,
               "pulsed_start", $sformatf("valid %0d time(s), %0d wrong width, zring turned off %0d time(s), tring %0d time(s) (once N is final), now %s",
                                         v_cnt, bad_width, enz_fall, ent_fall, (en_t || en_z) ? "on" : "off"));

        // 2. held start: back-to-back conversions 18 us apart, the zring on throughout, the tring
        // off once each N is final (once a conversion)
        clear_monitors();
        @(negedge clk) start = 1'b1;
        wait (v_cnt == 3);
        held_fall = enz_fall;
        @(negedge clk) start = 1'b0;              // during cycle 1 of the fourth conversion
        #40000;
        ok = (v_cnt == 4) && (to_cnt == 0) && (held_fall == 0) && (enz_fall == 1) && (ent_fall == 4) && !en_t && !en_z;
        for (int i = 1; i < 4 && i < v_cnt; i++) ok &= (v_time[i] - v_time[i - 1] == 18000.0);
        report(ok, "held_start",
               $sformatf("%0d valids, spacing %.3f %.3f %.3f us, zring off while held %0d times, tring off %0d times in 4 conversions, both off at end %0b",
                         v_cnt, (v_time[1] - v_time[0]) / 1000.0, (v_time[2] - v_time[1]) / 1000.0,
                         (v_time[3] - v_time[2]) / 1000.0, held_fall, ent_fall, !en_t && !en_z));

        // 3. dead rings: each after a good conversion, so the counters hold a real count
        begin
            for (int c = 0; c < 6; c++) begin
                restore_rings();
                one_conversion();                 // good one first
                if (v_cnt != 1) report(1'b0, names[c], "the good conversion before it failed");
                clear_monitors();
                case (c)
                    0: t_mode = STUCK_HI;
                    1: t_mode = STUCK_LO;
                    3: z_mode = STUCK_HI;
                    4: z_mode = STUCK_LO;
                    default: ;
                endcase
                pulse_start();
                if (c == 2) t_stop = $realtime + 6000.0;   // window spans about 1 to 10 us
                if (c == 5) z_stop = $realtime + 6000.0;
                #40000;
                dead_case(names[c]);
            end
            restore_rings();
        end

        // 4. fast zring: S saturates with sovf (DR3)
        z_half = 1.5;                             // 333 MHz: 5333 cycles in 16 us
        one_conversion();
        ne = n_expect();
        if (v_cnt == 1) begin
            tref = ref_temp(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), trim_code_s, $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b));
            report(v_s[0] == 12'hfff && v_sovf[0] && !v_ovf[0] && $signed(v_temp[0]) == tref &&
                   real'(v_n[0]) >= ne - 2.0 && real'(v_n[0]) <= ne + 2.0,
                   "zring_fast_sovf", $sformatf("S=%0d sovf=%0b (true S %.1f), N=%0d (expect %.2f), temp=%0d (reference %0d)",
                                                v_s[0], v_sovf[0], s_expect(), v_n[0], ne, $signed(v_temp[0]), tref));
        end else report(1'b0, "zring_fast_sovf", $sformatf("valid %0d times, timeout %0d", v_cnt, to_cnt));
        restore_rings();

        // 5. fast tring: N saturates with ovf. A 12 us window (inside the 14 us budget) whatever
        // W_Z is, so that the 250 MHz tring overflows at any fitted window: true N 6000
        t_half = 2.0;                             // 250 MHz
        z_half = 12000.0 / (2.0 * W_Z);
        one_conversion();
        if (v_cnt == 1) begin
            tref = ref_temp(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), trim_code_s, $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b));
            report(v_n[0] == 12'hfff && v_ovf[0] && !v_sovf[0] && $signed(v_temp[0]) == tref,
                   "tring_fast_ovf", $sformatf("N=%0d ovf=%0b (true N %.1f), S=%0d, temp=%0d (reference %0d)",
                                               v_n[0], v_ovf[0], n_expect(), v_s[0], $signed(v_temp[0]), tref));
        end else report(1'b0, "tring_fast_ovf", $sformatf("valid %0d times, timeout %0d", v_cnt, to_cnt));
        restore_rings();

        // 5b. slow zring: a 14 us window (DR1 budget) still gives a valid result, the engine's
        // reading done by the end of cycle 17 at this zring (30.7 MHz); a 17 us window does not
        z_half = 14000.0 / (2.0 * W_Z);
        one_conversion();
        ne = n_expect(); se = s_expect();
        report(v_cnt == 1 && to_cnt == 0 && real'(v_n[0]) >= ne - 2.0 && real'(v_n[0]) <= ne + 2.0 &&
               real'(v_s[0]) >= se - 1.0 && real'(v_s[0]) <= se + 1.0, "window_14us_valid",
               $sformatf("valid %0d, timeout %0d, N=%0d (expect %.2f), S=%0d (expect %.2f); the engine done %.3f us before the end of cycle 17",
                         v_cnt, to_cnt, v_n[0], ne, v_s[0], se, (t_go + 19000.0 - done_t) / 1000.0));
        z_half = 17000.0 / (2.0 * W_Z);
        one_conversion();
        report(v_cnt == 0 && to_cnt == 1, "window_17us_timeout",
               $sformatf("valid %0d, timeout %0d", v_cnt, to_cnt));
        restore_rings();

        // 5c. supply code over the zring's range and past 4095: S = both z_clk edges in 16 us,
        // within 1; the last two straddle saturation, where neither edge counter saturates alone
        foreach (zs_half[i]) begin
            restore_rings();
            z_half = zs_half[i];
            one_conversion();
            ne = n_expect(); se = s_expect();
            if (v_cnt == 1) begin
                tref = ref_temp(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), trim_code_s, $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b));
                if (se > 4095.0)
                    ok = v_s[0] == 12'hfff && v_sovf[0];
                else
                    ok = real'(v_s[0]) >= se - 1.0 && real'(v_s[0]) <= se + 1.0 && !v_sovf[0];
                ok &= to_cnt == 0 && real'(v_n[0]) >= ne - 2.0 && real'(v_n[0]) <= ne + 2.0 &&
                      !v_ovf[0] && $signed(v_temp[0]) == tref;
                why = (se > 4095.0) ? ", saturated" : " +-1";
                report(ok, $sformatf("supply_code_%0dMHz", int'(500.0 / ps(z_half))),
                       $sformatf("f_Z %.2f MHz: S=%0d (expect %.2f%s) sovf=%0b, N=%0d (expect %.2f), temp=%0d (reference %0d)",
                                 500.0 / ps(z_half), v_s[0], se, why, v_sovf[0], v_n[0], ne,
                                 $signed(v_temp[0]), tref));
            end else report(1'b0, $sformatf("supply_code_%0dMHz", int'(500.0 / ps(z_half))),
                            $sformatf("valid %0d times, timeout %0d", v_cnt, to_cnt));
        end
        restore_rings();

        // 5d. zring stops after its window closed (about 11 us) but inside the supply gate (which
        // ends 17.5 us after the edge that saw start): S would be short, so timeout, not valid;
        // and after the gate closed but before the engine's reading is done (it runs on z_clk):
        // timeout too
        foreach (zs_stop[i]) begin
            restore_rings();
            one_conversion();                     // good one first
            if (v_cnt != 1) report(1'b0, zs_name[i], "the good conversion before it failed");
            clear_monitors();
            pulse_start();
            z_stop = t_go + zs_stop[i];
            #40000;
            dead_case(zs_name[i]);
        end
        restore_rings();

        // 6. rst_n mid-conversion: aborts at once, rings off, no valid, no timeout
        clear_monitors();
        pulse_start();
        #8300 rst_n = 1'b0;
        #1;
        ok = !en_t && !en_z;
        #2000 rst_n = 1'b1;
        #40000;
        report(ok && v_cnt == 0 && to_cnt == 0 && !en_t && !en_z, "reset_mid_conversion",
               $sformatf("rings %s 1 ns after rst_n fell; valid %0d, timeout %0d afterwards",
                         ok ? "off" : "on", v_cnt, to_cnt));

        // 7. en low mid-conversion with start held: that conversion finishes, then idle
        clear_monitors();
        @(negedge clk) start = 1'b1;
        #8000 en = 1'b0;
        #40000;
        start = 1'b0;
        report(v_cnt == 1 && to_cnt == 0 && !en_t && !en_z && enz_fall == 1, "en_low_mid_conversion",
               $sformatf("valid %0d time(s) (N=%0d), timeout %0d, rings %s", v_cnt, v_n[0], to_cnt,
                         (en_t || en_z) ? "on" : "off"));
        en = 1'b1;

        // 8. after all that, a normal conversion still works
        one_conversion();
        report(v_cnt == 1 && to_cnt == 0, "normal_after_faults",
               $sformatf("valid %0d, timeout %0d, N=%0d S=%0d", v_cnt, to_cnt, v_n[0], v_s[0]));

        // 9. the process register through whole conversions, trims for a reading near 75 C (x
        // about 0.13, so that the gain shows): trim_code_s at 0 and under the floor (an unfused
        // die: gain 1, the reading uncompensated), at the floor and at 4095 (compensated, the
        // process codes clamped), each against the reference and against the uncompensated reading
        trim_offset = 20'(d_ref(2100, 2038, -150));
        trim_curv = '0; trim_sup_a = '0; trim_sup_b = '0;   // the supply term's pins unfused here
        foreach (pr_code[i]) begin
            trim_code_s = 12'(pr_code[i]);
            one_conversion();
            pr_gain = ref_gain_p($signed(trim_offset), $signed(trim_slope), pr_code[i]);
            if (v_cnt == 1) begin
                tref = ref_temp(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), pr_code[i], $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b));
                tunc = ref_corr(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), pr_code[i],
                                $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b), 16384, S_NOM, S_FLOOR, G_Q);
                ok = to_cnt == 0 && $signed(v_temp[0]) == tref &&
                     (pr_comp[i] ? (pr_gain != 16384 && tref != tunc) : (pr_gain == 16384 && tref == tunc));
                report(ok, pr_name[i], $sformatf("trim_code_s=%0d: temp=%0d (reference %0d, uncompensated %0d), gain %0d (16384 is 1), N=%0d S=%0d",
                                                 pr_code[i], $signed(v_temp[0]), tref, tunc, pr_gain, v_n[0], v_s[0]));
            end else report(1'b0, pr_name[i], $sformatf("valid %0d times, timeout %0d", v_cnt, to_cnt));
        end

        // 10. trim_code_s changed while a conversion runs (start held), after the gain is taken
        // (cycles 1 and 2) and before the reading (cycles 16 and 17), which reads the die's code
        // again: the first result has the old code's gain and the new code's supply terms (the one
        // spoiled reading), the next takes the new code throughout
        trim_code_s = 12'd2038;
        clear_monitors();
        @(negedge clk) start = 1'b1;
        #8000 trim_code_s = 12'd0;
        wait (v_cnt == 2);
        @(negedge clk) start = 1'b0;
        #40000;
        if (v_cnt >= 2) begin                     // (start falls during the next one's cycle 0)
            tref = ref_corr(v_n[0], v_s[0], $signed(trim_offset), $signed(trim_slope), 0, $signed(trim_curv),
                            $signed(trim_sup_a), $signed(trim_sup_b), ref_gain_p($signed(trim_offset), $signed(trim_slope), 2038),
                            S_NOM, S_FLOOR, G_Q);
            tref2 = ref_temp(v_n[1], v_s[1], $signed(trim_offset), $signed(trim_slope), 0, $signed(trim_curv), $signed(trim_sup_a), $signed(trim_sup_b));
            ok = to_cnt == 0 && $signed(v_temp[0]) == tref && $signed(v_temp[1]) == tref2 && tref != tref2;
            report(ok, "trim_code_s_changed", $sformatf("first temp=%0d (reference with 2038's gain and 0's code: %0d), second temp=%0d (reference with 0: %0d)",
                                                     $signed(v_temp[0]), tref, $signed(v_temp[1]), tref2));
        end else report(1'b0, "trim_code_s_changed", $sformatf("valid %0d times, timeout %0d", v_cnt, to_cnt));

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin : watchdog
        #5ms;
        $display("FAIL watchdog: the bench did not finish in 5 ms of simulated time");
        failed++;
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
