// Model bench at one tuning point
`timescale 1ns / 1fs

module model_bench;

    localparam integer Cycles = 256;
    localparam real SettleNs = 200.0;
    localparam real PollNs = 0.01;

    logic   en;
    logic   band0;
    logic   band1;
    real    vtune;
    logic   clk_out;
    logic   div8;
    real    freq_hz;
    real    amp_vpp_v;

    integer code;
    integer clk_count;
    integer div_count;
    real    first_edge_ns;
    real    last_edge_ns;
    real    first_div_ns;
    real    last_div_ns;
    real    settled_vpp_v;
    real    en_rise_ns;
    real    startup_ns;

    dubhe_tank_model dut (
        .en(en), .band0(band0), .band1(band1), .vtune(vtune),
        .clk_out(clk_out), .div8(div8), .freq_hz(freq_hz), .amp_vpp_v(amp_vpp_v)
    );

    // Read the tuning point
    initial begin
        if (!$value$plusargs("code=%d", code) || !$value$plusargs("vtune=%f", vtune)) begin
            $display("model_bench: give +code=N and +vtune=V");
            $finish;
        end
        band0 = code[0];
        band1 = code[1];
        en    = 1'b0;
    end

    initial begin
        // Settle, then time clk_out and div8 over whole cycles
        #10 en = 1'b1;
        #(SettleNs);
        @(posedge clk_out) first_edge_ns = $realtime;
        repeat (Cycles) @(posedge clk_out);
        last_edge_ns = $realtime;
        @(posedge div8) first_div_ns = $realtime;
        repeat (Cycles / 8) @(posedge div8);
        last_div_ns = $realtime;
        settled_vpp_v = amp_vpp_v;

        // Restart from en low and find 90 % of the settled swing
        en = 1'b0;
        #100;
        en = 1'b1;
        en_rise_ns = $realtime;
        while (amp_vpp_v < 0.9 * settled_vpp_v && $realtime - en_rise_ns < 1000.0) #(PollNs);
        startup_ns = $realtime - en_rise_ns;

        $display("point code=%0d vtune=%.4f f_hz=%.6e div8_hz=%.6e vpp_v=%.6f startup_ns=%.3f",
                 code, vtune, Cycles / ((last_edge_ns - first_edge_ns) * 1.0e-9),
                 (Cycles / 8) / ((last_div_ns - first_div_ns) * 1.0e-9), settled_vpp_v, startup_ns);
        $finish;
    end

endmodule
