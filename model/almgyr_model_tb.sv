// almgyr model stimulus and record

`timescale 1ns / 1fs

module almgyr_model_tb #(
    parameter real GM1      = 100e-6,
    parameter real GM2      = 100e-6,
    parameter real TAU1     = 0.0,
    parameter real TAU2     = 0.0,
    parameter real GO_Z     = 0.0,
    parameter real GO_X     = 0.0,
    parameter real C_Z      = 0.0,
    parameter real C_X      = 0.0,
    parameter real C_P      = 0.0,
    parameter real GM_T     = 100e-6,
    parameter real TAU_T    = 0.0,
    parameter real GO_T     = 0.0,
    parameter real C_ZT     = 0.0,
    parameter real C_NT     = 0.0,
    parameter real C_N1     = 0.82e-12,
    parameter real C_N3     = 3.07e-12,
    parameter real C_N5     = 2.25e-12,
    parameter real C_N6     = 0.0,
    parameter real C_C1     = 2.25e-12,
    parameter real C_C2     = 3.07e-12,
    parameter real C_C3     = 0.82e-12,
    parameter real R_C1     = 0.0,
    parameter real R_C2     = 0.0,
    parameter real R_C3     = 0.0,
    parameter real C_IN_OUT = 0.0,
    parameter real TAU_OUT  = 0.0,
    parameter real STEP     = 0.1e-9
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = STEP * 1e9;

    logic  en;
    real   vg;
    real   n1, n3, n5, n6, c1, c2, c3, out;

    string mode, path;
    real   stop_us, amplitude, frequency, width_ns, idle_us, active_us;
    int    every, handle;
    longint steps, step;

    almgyr_model #(
        .GM1(GM1), .GM2(GM2), .TAU1(TAU1), .TAU2(TAU2),
        .GO_Z(GO_Z), .GO_X(GO_X), .C_Z(C_Z), .C_X(C_X), .C_P(C_P),
        .GM_T(GM_T), .TAU_T(TAU_T), .GO_T(GO_T), .C_ZT(C_ZT), .C_NT(C_NT),
        .C_N1(C_N1), .C_N3(C_N3), .C_N5(C_N5), .C_N6(C_N6),
        .C_C1(C_C1), .C_C2(C_C2), .C_C3(C_C3), .R_C1(R_C1), .R_C2(R_C2), .R_C3(R_C3),
        .C_IN_OUT(C_IN_OUT), .TAU_OUT(TAU_OUT), .STEP(STEP)
    ) dut (
        .en(en), .vg(vg),
        .n1(n1), .n3(n3), .n5(n5), .n6(n6), .c1(c1), .c2(c2), .c3(c3), .out(out)
    );

    // generator voltage relative to vmid
    // pulse: raised-cosine pulse of width_ns from 10 ns; sine: tone from t = 0
    function automatic real source(real t_ns);
        real phase;
        if (mode == "pulse") begin
            if (t_ns < 10.0 || t_ns > 10.0 + width_ns) return 0.0;
            phase = 2.0 * PI * (t_ns - 10.0) / width_ns;
            return amplitude * 0.5 * (1.0 - $cos(phase));
        end
        return amplitude * $sin(2.0 * PI * frequency * t_ns * 1e-9);
    endfunction

    // duty cycle of en, idle first; no idle time keeps the filter running
    function automatic logic enable(real t_ns);
        real cycle_ns, position;
        if (idle_us <= 0.0) return 1'b1;
        cycle_ns = (idle_us + active_us) * 1e3;
        position = t_ns - cycle_ns * $floor(t_ns / cycle_ns);
        return position >= idle_us * 1e3;
    endfunction

    // read the stimulus
    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "pulse";
        if (!$value$plusargs("out=%s", path)) path = "model.txt";
        if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 3.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 1e6;
        if (!$value$plusargs("width_ns=%f", width_ns)) width_ns = 4.0;
        if (!$value$plusargs("idle_us=%f", idle_us)) idle_us = 0.0;
        if (!$value$plusargs("active_us=%f", active_us)) active_us = 5.0;
        if (!$value$plusargs("every=%d", every)) every = 1;
        if (mode != "pulse" && mode != "sine") $fatal(1, "almgyr_model_tb: unknown mode %s", mode);
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "almgyr_model_tb: cannot open %s", path);
        steps = longint'(stop_us * 1e3 / STEP_NS);

        // Set the inputs half a step ahead of each model step and record half a step after it,
        // so that the model sees each step's midpoint and no event shares a time slot.
        en = enable(0.0);
        vg = source(0.5 * STEP_NS);
        #(0.5 * STEP_NS);
        for (step = 1; step <= steps; step++) begin
            #(STEP_NS);
            if (step % every == 0)
                $fdisplay(handle, "%.6e %.9e %0d %.9e %.9e", step * STEP, vg, en, n6, out);
            en = enable((step + 0.5) * STEP_NS);
            vg = source((step + 0.5) * STEP_NS);
        end
        $fclose(handle);
        $finish;
    end

endmodule
