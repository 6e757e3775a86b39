// Real-number model of Gadring's two rings: t_clk and z_clk as gadring_analog drives them.
//
// Each ring's frequency is a law of the die temperature temp_c (C) and the supply vdd (V), with
// dT = temp_c - 27 and dV = vdd - 1.2: quadratic in supply, each coefficient quadratic in
// temperature (the rings' supply laws change with temperature, by 10 to 30 % over the range):
//     ln f = A(dT) + B(dT) dV + C(dT) dV^2                                 (f in MHz)
//     A = a0 + a1 dT + a2 dT^2,  B = b0 + b1 dT + b2 dT^2,  C = c0 + c1 dT + c2 dT^2
// The parameters come from transistor runs at one corner (benches/model.tcl fits them on a grid of
// three temperatures and three supplies). A ring runs while its enable is high, toggling its clock
// every half period from the enable's rise, and holds its clock low while parked.
`timescale 1ns/1fs

module gadring_rings #(
    // defaults: the drawn core at typical, the fit of the model bench (`signoff sim
    // signoff/gadring.toml model --corner typ`) on commit c56ff6c, 2026-12-25, with T_A0 and Z_A0
    // moved by ln f's change at 27 C, 1.2 V between benches/fit.tcl's typical points of commits
    // e8f0dce and bbacce3 (-0.026016 and -0.000331: the temperature ring's shielded links)
    parameter real T_A0 = 4.687876,  parameter real T_A1 = -2.746003e-3, parameter real T_A2 = 2.405200e-6,
    parameter real T_B0 = 1.103564,  parameter real T_B1 = -9.962347e-4, parameter real T_B2 = -1.772761e-6,
    parameter real T_C0 = -0.9233462, parameter real T_C1 = 2.079986e-3, parameter real T_C2 = 2.587189e-7,
    parameter real Z_A0 = 3.827696,  parameter real Z_A1 = 4.047157e-5,  parameter real Z_A2 = -6.546890e-7,
    parameter real Z_B0 = 0.5014043, parameter real Z_B1 = -1.685895e-3, parameter real Z_B2 = 1.694484e-6,
    parameter real Z_C0 = -0.6671842, parameter real Z_C1 = 2.770763e-3, parameter real Z_C2 = -3.406272e-6
) (
    input  logic en_t,
    input  logic en_z,
    input  real  temp_c,
    input  real  vdd,
    output logic t_clk,
    output logic z_clk
);
    function automatic real law(input real a0, a1, a2, b0, b1, b2, c0, c1, c2, input real t, v);
        real dt, dv;
        dt = t - 27.0;
        dv = v - 1.2;
        return $exp((a0 + a1 * dt + a2 * dt * dt)
                    + (b0 + b1 * dt + b2 * dt * dt) * dv
                    + (c0 + c1 * dt + c2 * dt * dt) * dv * dv);
    endfunction

    // half periods in ns, from f in MHz
    function automatic real t_half(input real t, v);
        return 500.0 / law(T_A0, T_A1, T_A2, T_B0, T_B1, T_B2, T_C0, T_C1, T_C2, t, v);
    endfunction
    function automatic real z_half(input real t, v);
        return 500.0 / law(Z_A0, Z_A1, Z_A2, Z_B0, Z_B1, Z_B2, Z_C0, Z_C1, Z_C2, t, v);
    endfunction

    gadring_ring_clock t_ring (.en(en_t), .half_ns(t_half(temp_c, vdd)), .clk(t_clk));
    gadring_ring_clock z_ring (.en(en_z), .half_ns(z_half(temp_c, vdd)), .clk(z_clk));
endmodule

// One ring's clock: low while parked; from the enable's rise it toggles every half_ns, the half
// period taken afresh at each edge (so temperature and supply may move while it runs).
module gadring_ring_clock (
    input  logic en,
    input  real  half_ns,
    output logic clk
);
    initial clk = 1'b0;

    always begin
        wait (en === 1'b1);
        while (en === 1'b1) begin
            #(half_ns);
            if (en === 1'b1) clk = ~clk;
        end
        clk = 1'b0;
    end
endmodule
