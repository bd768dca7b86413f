// dubhe-tank real-number model
`timescale 1ns / 1fs

// The defaults are the typical corner's fit by the model bench (tools/model.py); the bench
// overrides them with its own corner's fit.
module dubhe_tank_model #(
    // series tank
    parameter real L_H            = 5.0e-9,
    parameter real C_GATE_F       = 1.7699e-12,
    parameter real C_GATE_UNIT_F  = 1.984e-15,
    parameter real C_TUNE_UNIT_F  = 4.808e-14,
    parameter real C_BLOCK_F      = 15.0e-12,

    // varactor array over the swing
    parameter real C_VAR_LOW_F    = 9.0135e-13,
    parameter real C_VAR_HIGH_F   = 1.6131e-12,
    parameter real V_VAR_MID_V    = 0.8634,
    parameter real V_VAR_WIDTH_V  = 0.4576,

    // vtune feed pole at both tuning ends
    parameter real POLE_LOW_HZ    = 5.723e6,
    parameter real POLE_HIGH_HZ   = 4.008e6,

    // settled gate swing
    parameter real AMP_VPP_V      = 1.3765,
    parameter real AMP_SLOPE_V_PER_V = 0.2215,
    parameter real AMP_CODE_V     = 0.0000,

    // start-up from en to 90 % of the swing, growth and final approach
    parameter real STARTUP_NS     = 36.63,
    parameter real STARTUP_SLOPE_NS_PER_V = 0.190,
    parameter real GROWTH_NS      = 1.031,
    parameter real SETTLE_NS      = 10.78,

    // clk_out starts at this share of the envelope. It is set by hand and not fitted, so
    // the first div8 edge is only within a few ns of the transistors' (doc/notes/model.md).
    parameter real DIVIDER_SHARE  = 0.4
) (
    input  logic en,
    input  logic band0,
    input  logic band1,
    input  real  vtune,
    output logic clk_out,
    output logic div8,
    output real  freq_hz,
    output real  amp_vpp_v
);

    localparam real Pi = 3.14159265358979;
    localparam real StepNs = 0.05;
    localparam real MidVolts = 0.6;
    localparam real Knee = 0.7;

    real    vtune_gate;
    real    envelope;
    real    en_time_ns;
    integer band_code;
    integer clk_edges;

    // Varactor capacitance at a gate voltage, averaged over the tank swing
    function automatic real c_var(input real volts);
        c_var = C_VAR_LOW_F + (C_VAR_HIGH_F - C_VAR_LOW_F)
              * 0.5 * (1.0 + $tanh((volts - V_VAR_MID_V) / V_VAR_WIDTH_V));
    endfunction

    // Loop capacitance of the series tank, gate side in series with tune side
    function automatic real c_loop(input integer code, input real volts);
        real c_gate_side;
        real c_tune_side;
        real c_path;
        c_path      = C_BLOCK_F * c_var(volts) / (C_BLOCK_F + c_var(volts));
        c_gate_side = C_GATE_F + code * C_GATE_UNIT_F;
        c_tune_side = code * C_TUNE_UNIT_F + c_path;
        c_loop      = c_gate_side * c_tune_side / (c_gate_side + c_tune_side);
    endfunction

    function automatic real tank_freq_hz(input integer code, input real volts);
        tank_freq_hz = 1.0 / (2.0 * Pi * $sqrt(L_H * c_loop(code, volts)));
    endfunction

    function automatic real settled_vpp_v(input integer code, input real volts);
        settled_vpp_v = AMP_VPP_V + AMP_SLOPE_V_PER_V * (volts - MidVolts) + AMP_CODE_V * code;
    endfunction

    function automatic real pole_hz(input real volts);
        pole_hz = POLE_LOW_HZ + (POLE_HIGH_HZ - POLE_LOW_HZ) * (volts - 0.1);
    endfunction

    // Envelope share at time_ns after en: exponential growth up to the knee, then an
    // exponential approach that passes 0.9 at the start-up time
    function automatic real envelope_share(input real time_ns, input real volts);
        real knee_ns;
        knee_ns = STARTUP_NS + STARTUP_SLOPE_NS_PER_V * (volts - MidVolts)
                - SETTLE_NS * $ln((1.0 - Knee) / 0.1);
        if (time_ns < knee_ns)
            envelope_share = Knee * $exp((time_ns - knee_ns) / GROWTH_NS);
        else
            envelope_share = 1.0 - (1.0 - Knee) * $exp(-(time_ns - knee_ns) / SETTLE_NS);
    endfunction

    assign band_code = {30'd0, band1, band0};

    // Start with vtune settled and the tank off
    initial begin
        envelope   = 0.0;
        en_time_ns = -1.0;
        #0;
        vtune_gate = vtune;
    end

    // Step the vtune pole and the envelope after en
    // The rise of en is taken in the same process as the envelope, so that an en edge on a
    // step never meets the time of the previous rise.
    always begin
        #(StepNs);
        vtune_gate = vtune_gate + (vtune - vtune_gate)
                   * (1.0 - $exp(-2.0 * Pi * pole_hz(vtune_gate) * StepNs * 1.0e-9));
        if (!en) begin
            envelope   = 0.0;
            en_time_ns = -1.0;
        end else begin
            if (en_time_ns < 0.0) en_time_ns = $realtime;
            envelope = envelope_share($realtime - en_time_ns, vtune_gate);
        end
    end

    always @* begin
        freq_hz   = en ? tank_freq_hz(band_code, vtune_gate) : 0.0;
        amp_vpp_v = envelope * settled_vpp_v(band_code, vtune_gate);
    end

    // Toggle clk_out at the tank frequency once the divider sees enough swing
    initial clk_out = 1'b0;
    always begin
        if (en && envelope >= DIVIDER_SHARE) begin
            #(0.5e9 / tank_freq_hz(band_code, vtune_gate));
            clk_out = en ? ~clk_out : 1'b0;
        end else begin
            clk_out = 1'b0;
            #(StepNs);
        end
    end

    // Divide by 8; a stopped clock resets the divider
    initial begin
        div8      = 1'b0;
        clk_edges = 0;
    end
    always @(posedge clk_out) begin
        clk_edges = (clk_edges + 1) % 8;
        if (clk_edges == 0) div8 = 1'b1;
        else if (clk_edges == 4) div8 = 1'b0;
    end
    always @(negedge en) begin
        clk_edges = 0;
        div8      = 1'b0;
    end

endmodule
