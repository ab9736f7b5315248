// almgyr real-number model

`timescale 1ns / 1fs

module almgyr_model #(
    // Every voltage is relative to vmid. Each transconductor carries its excess phase at 10 MHz
    // as one pole of time constant TAU.

    // gyrator vdta, both stages (siemens, seconds, farads)
    parameter real GM1  = 100e-6,
    parameter real GM2  = 100e-6,
    parameter real TAU1 = 0.0,
    parameter real TAU2 = 0.0,
    parameter real GO_Z = 0.0,
    parameter real GO_X = 0.0,
    parameter real C_Z  = 0.0,
    parameter real C_X  = 0.0,
    parameter real C_P  = 0.0,

    // termination vdta, first stage only
    parameter real GM_T  = 100e-6,
    parameter real TAU_T = 0.0,
    parameter real GO_T  = 0.0,
    parameter real C_ZT  = 0.0,
    parameter real C_NT  = 0.0,

    // node passives: drawn capacitor, wire load and open hold switch
    parameter real C_N1 = 0.82e-12,
    parameter real C_N3 = 3.07e-12,
    parameter real C_N5 = 2.25e-12,
    parameter real C_N6 = 0.0,
    parameter real C_C1 = 2.25e-12,
    parameter real C_C2 = 3.07e-12,
    parameter real C_C3 = 0.82e-12,

    // zero resistance in series with each gyrator capacitor (ohms)
    parameter real R_C1 = 0.0,
    parameter real R_C2 = 0.0,
    parameter real R_C3 = 0.0,

    // output follower
    parameter real C_IN_OUT = 0.0,
    parameter real TAU_OUT  = 0.0,

    parameter real STEP = 0.1e-9
) (
    input  logic en,
    input  real  vg,
    output real  n1,
    output real  n3,
    output real  n5,
    output real  n6,
    output real  c1,
    output real  c2,
    output real  c3,
    output real  out
);

    // total capacitance of each node
    // n1 carries vdta_s (z and n), the z of vdta_c and the z of gyrator 1's vdta A.
    // Each gyrator capacitor node carries two x outputs and two stage-1 inputs.
    localparam real CT_N1 = C_N1 + 2.0 * C_ZT + C_NT + C_Z;
    localparam real CT_N3 = C_N3 + 2.0 * C_Z;
    localparam real CT_N5 = C_N5 + 2.0 * C_Z;
    localparam real CT_N6 = C_N6 + C_Z + C_ZT + C_NT + C_IN_OUT;
    localparam real CT_C1 = C_C1 + 2.0 * C_X + 2.0 * C_P;
    localparam real CT_C2 = C_C2 + 2.0 * C_X + 2.0 * C_P;
    localparam real CT_C3 = C_C3 + 2.0 * C_X + 2.0 * C_P;

    // total conductance of each node
    localparam real GT_N1 = 2.0 * GO_T + GO_Z;
    localparam real GT_N3 = 2.0 * GO_Z;
    localparam real GT_N5 = 2.0 * GO_Z;
    localparam real GT_N6 = GO_Z + GO_T;
    localparam real GT_C  = 2.0 * GO_X;

    // zero of each gyrator capacitor node
    // The vdta loads on a capacitor node are folded into its series branch with the zero time
    // constant of the drawn capacitor kept, so the node carries no capacitance of its own.
    localparam real RL_C1 = R_C1 * C_C1 / CT_C1;
    localparam real RL_C2 = R_C2 * C_C2 / CT_C2;
    localparam real RL_C3 = R_C3 * C_C3 / CT_C3;

    localparam real STEP_NS = STEP * 1e9;
    localparam bit  ALGEBRAIC = TAU1 <= 0.0 || TAU2 <= 0.0 || TAU_T <= 0.0 || TAU_OUT <= 0.0 || CT_N6 <= 0.0;

    // states: node voltages, lagged transconductor currents and the follower output
    // c1 to c3 are the voltages across the gyrator capacitors, l2, l4 and l6 the gyrator inductor
    // currents, g1 to g3 the stage-2 currents into the gyrator capacitors, rs and rl the
    // termination currents.
`define ALMGYR_STATES(M) M(n1) M(n3) M(n5) M(n6) M(c1) M(c2) M(c3) \
    M(l2) M(l4) M(l6) M(g1) M(g2) M(g3) M(rs) M(rl) M(out)
`define ALMGYR_DECLARE(x) real state_``x = 0.0, probe_``x, rate_``x, sum_``x;
`define ALMGYR_CLEAR(x) state_``x = 0.0;
`define ALMGYR_START(x) probe_``x = state_``x;
`define ALMGYR_FIRST(x) sum_``x = rate_``x; probe_``x = state_``x + 0.5 * STEP * rate_``x;
`define ALMGYR_SECOND(x) sum_``x += 2.0 * rate_``x; probe_``x = state_``x + 0.5 * STEP * rate_``x;
`define ALMGYR_THIRD(x) sum_``x += 2.0 * rate_``x; probe_``x = state_``x + STEP * rate_``x;
`define ALMGYR_FOURTH(x) state_``x += STEP / 6.0 * (sum_``x + rate_``x);
`define ALMGYR_SETTLE(x) state_``x = probe_``x;

    `ALMGYR_STATES(`ALMGYR_DECLARE)
    real drive;
    real node_c1, node_c2, node_c3;

    // state equations, rate from probe
    // A zero time constant makes a transconductor current follow its target at once.
    task derive;
        // stage-2 currents into the gyrator capacitors
        if (TAU2 > 0.0) begin
            rate_g1 = (GM2 * (probe_n1 - probe_n3) - probe_g1) / TAU2;
            rate_g2 = (GM2 * (probe_n3 - probe_n5) - probe_g2) / TAU2;
            rate_g3 = (GM2 * (probe_n5 - probe_n6) - probe_g3) / TAU2;
        end else begin
            probe_g1 = GM2 * (probe_n1 - probe_n3);
            probe_g2 = GM2 * (probe_n3 - probe_n5);
            probe_g3 = GM2 * (probe_n5 - probe_n6);
        end

        // capacitor node voltages, v = v(C) + R(i - G v)
        node_c1 = (probe_c1 + RL_C1 * probe_g1) / (1.0 + RL_C1 * GT_C);
        node_c2 = (probe_c2 + RL_C2 * probe_g2) / (1.0 + RL_C2 * GT_C);
        node_c3 = (probe_c3 + RL_C3 * probe_g3) / (1.0 + RL_C3 * GT_C);

        // gyrator inductor currents, n1 to n3, n3 to n5, n5 to n6
        if (TAU1 > 0.0) begin
            rate_l2 = (GM1 * node_c1 - probe_l2) / TAU1;
            rate_l4 = (GM1 * node_c2 - probe_l4) / TAU1;
            rate_l6 = (GM1 * node_c3 - probe_l6) / TAU1;
        end else begin
            probe_l2 = GM1 * node_c1;
            probe_l4 = GM1 * node_c2;
            probe_l6 = GM1 * node_c3;
        end

        // With no capacitance on n6 the load termination sets v(n6) directly.
        if (CT_N6 <= 0.0) probe_n6 = probe_l6 / (GM_T + GT_N6);

        // terminations
        // The vret cancellation is taken as ideal, so vdta_s sees half the generator voltage
        // and vdta_c adds only the loading of its z output to n1.
        if (TAU_T > 0.0) begin
            rate_rs = (GM_T * (drive / 2.0 - probe_n1) - probe_rs) / TAU_T;
            rate_rl = (GM_T * probe_n6 - probe_rl) / TAU_T;
        end else begin
            probe_rs = GM_T * (drive / 2.0 - probe_n1);
            probe_rl = GM_T * probe_n6;
        end

        // node equations
        rate_n1 = (probe_rs - probe_l2 - GT_N1 * probe_n1) / CT_N1;
        rate_n3 = (probe_l2 - probe_l4 - GT_N3 * probe_n3) / CT_N3;
        rate_n5 = (probe_l4 - probe_l6 - GT_N5 * probe_n5) / CT_N5;
        rate_c1 = (probe_g1 - GT_C * node_c1) / CT_C1;
        rate_c2 = (probe_g2 - GT_C * node_c2) / CT_C2;
        rate_c3 = (probe_g3 - GT_C * node_c3) / CT_C3;
        if (CT_N6 > 0.0) rate_n6 = (probe_l6 - probe_rl - GT_N6 * probe_n6) / CT_N6;

        // unity-gain follower with its pole
        if (TAU_OUT > 0.0) rate_out = (probe_n6 - probe_out) / TAU_OUT;
        else probe_out = probe_n6;
    endtask

    // zero the rates of the algebraic states, which derive never sets
    initial begin
        if (TAU1 <= 0.0) begin rate_l2 = 0.0; rate_l4 = 0.0; rate_l6 = 0.0; end
        if (TAU2 <= 0.0) begin rate_g1 = 0.0; rate_g2 = 0.0; rate_g3 = 0.0; end
        if (TAU_T <= 0.0) begin rate_rs = 0.0; rate_rl = 0.0; end
        if (CT_N6 <= 0.0) rate_n6 = 0.0;
        if (TAU_OUT <= 0.0) rate_out = 0.0;
    end

    // advance one step by classical fourth-order Runge-Kutta
    // The input holds its value over the step, so drive it with the value at the step's midpoint.
    task advance;
        `ALMGYR_STATES(`ALMGYR_START)
        derive;
        `ALMGYR_STATES(`ALMGYR_FIRST)
        derive;
        `ALMGYR_STATES(`ALMGYR_SECOND)
        derive;
        `ALMGYR_STATES(`ALMGYR_THIRD)
        derive;
        `ALMGYR_STATES(`ALMGYR_FOURTH)

        // settle the algebraic states at the new point
        if (ALGEBRAIC) begin
            `ALMGYR_STATES(`ALMGYR_START)
            derive;
            `ALMGYR_STATES(`ALMGYR_SETTLE)
        end
    endtask

    // check the parameters
    initial begin
        if (STEP <= 0.0) $fatal(1, "almgyr_model: STEP must be positive");
        if (CT_N1 <= 0.0 || CT_N3 <= 0.0 || CT_N5 <= 0.0 || CT_C1 <= 0.0 || CT_C2 <= 0.0 || CT_C3 <= 0.0)
            $fatal(1, "almgyr_model: every node but n6 needs capacitance");
        if (R_C1 < 0.0 || R_C2 < 0.0 || R_C3 < 0.0)
            $fatal(1, "almgyr_model: a zero resistance can't be negative");
        if (CT_N6 <= 0.0 && (TAU_T > 0.0 || TAU1 > 0.0))
            $fatal(1, "almgyr_model: n6 needs capacitance when the transconductors have a pole");
    end

    // integrate on a fixed step
    initial forever begin
        #(STEP_NS);
        if (en !== 1'b1) begin
            `ALMGYR_STATES(`ALMGYR_CLEAR)
        end else begin
            drive = vg;
            advance;
        end

        // take the capacitor node voltages at the new point
        `ALMGYR_STATES(`ALMGYR_START)
        derive;
        n1  = state_n1;
        n3  = state_n3;
        n5  = state_n5;
        n6  = state_n6;
        c1  = node_c1;
        c2  = node_c2;
        c3  = node_c3;
        out = state_out;
    end

`undef ALMGYR_STATES
`undef ALMGYR_DECLARE
`undef ALMGYR_CLEAR
`undef ALMGYR_START
`undef ALMGYR_FIRST
`undef ALMGYR_SECOND
`undef ALMGYR_THIRD
`undef ALMGYR_FOURTH
`undef ALMGYR_SETTLE

endmodule
