// Real-number model of Gadring's two rings: t_clk and z_clk as gadring_analog drives them.
//
// Each ring's frequency is a law of the die temperature temp_c (C) and the supply vdd (V), with
// dT = temp_c - 27 and dV = vdd - 1.2: quadratic in supply, each coefficient quadratic in
// temperature (the rings' supply laws change with temperature, by 10 to 30 % over the range):
//     ln f = A(dT) + B(dT) dV + C(dT) dV^2                                 (f in MHz)
//     A = a0 + a1 dT + a2 dT^2,  B = b0 + b1 dT + b2 dT^2,  C = c0 + c1 dT + c2 dT^2
// The parameters come from transistor runs at one corner (benches/model.py fits them on a grid of
// three temperatures and three supplies). A ring runs while its enable is high, toggling its clock
// every half period from the enable's rise, and holds its clock low while parked.
`timescale 1ns/1fs

module gadring_rings #(
    // defaults: the drawn rings at typical, the fit of `make model` on 2026-12-24
    parameter real T_A0 = 4.7936,  parameter real T_A1 = -2.7603e-3, parameter real T_A2 = 2.3662e-6,
    parameter real T_B0 = 1.0900,  parameter real T_B1 = -9.7593e-4, parameter real T_B2 = -1.7277e-6,
    parameter real T_C0 = -0.91133, parameter real T_C1 = 2.0570e-3, parameter real T_C2 = 3.7764e-7,
    parameter real Z_A0 = 3.8290,  parameter real Z_A1 = 4.2353e-5,  parameter real Z_A2 = -6.2754e-7,
    parameter real Z_B0 = 0.50315, parameter real Z_B1 = -1.6711e-3, parameter real Z_B2 = 1.6029e-6,
    parameter real Z_C0 = -0.66234, parameter real Z_C1 = 2.8116e-3, parameter real Z_C2 = -5.2946e-6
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
    function automatic real t_half();
        return 500.0 / law(T_A0, T_A1, T_A2, T_B0, T_B1, T_B2, T_C0, T_C1, T_C2, temp_c, vdd);
    endfunction
    function automatic real z_half();
        return 500.0 / law(Z_A0, Z_A1, Z_A2, Z_B0, Z_B1, Z_B2, Z_C0, Z_C1, Z_C2, temp_c, vdd);
    endfunction

    initial begin
        t_clk = 1'b0;
        z_clk = 1'b0;
    end

    always begin
        wait (en_t === 1'b1);
        while (en_t === 1'b1) begin
            #(t_half());
            if (en_t === 1'b1) t_clk = ~t_clk;
        end
        t_clk = 1'b0;
    end

    always begin
        wait (en_z === 1'b1);
        while (en_z === 1'b1) begin
            #(z_half());
            if (en_z === 1'b1) z_clk = ~z_clk;
        end
        z_clk = 1'b0;
    end
endmodule
