// Model records over the tuning range
`timescale 1ns / 1fs

module record_bench;

    localparam integer Cycles = 512;
    localparam integer Steps = 40;
    localparam real SettleNs = 500.0;
    localparam real PollNs = 0.01;

    logic   en;
    logic   band0;
    logic   band1;
    real    vtune;
    logic   clk_out;
    logic   div8;
    real    freq_hz;
    real    amp_vpp_v;

    real    first_edge_ns;
    real    settled_vpp_v;
    real    en_rise_ns;
    real    frequency_hz;
    real    startup_ns;

    dubhe_tank_model dut (
        .en(en), .band0(band0), .band1(band1), .vtune(vtune),
        .clk_out(clk_out), .div8(div8), .freq_hz(freq_hz), .amp_vpp_v(amp_vpp_v)
    );

    initial begin
        en = 1'b0;
        for (int code = 0; code < 4; code++) begin
            for (int step = 0; step <= Steps; step++) begin
                // Set the point and let the vtune pole settle
                en = 1'b0;
                {band1, band0} = code[1:0];
                vtune = 0.1 + 1.0 * step / Steps;
                #(SettleNs);

                // Start from en and find 90 % of the settled swing
                en = 1'b1;
                #(SettleNs);
                settled_vpp_v = amp_vpp_v;
                en = 1'b0;
                #10;
                en = 1'b1;
                en_rise_ns = $realtime;
                while (amp_vpp_v < 0.9 * settled_vpp_v) #(PollNs);
                startup_ns = $realtime - en_rise_ns;

                // Time clk_out over whole cycles
                #(SettleNs);
                @(posedge clk_out) first_edge_ns = $realtime;
                repeat (Cycles) @(posedge clk_out);
                frequency_hz = Cycles / (($realtime - first_edge_ns) * 1.0e-9);
                $display("record code=%0d vtune=%.4f f_hz=%.6e vpp_v=%.5f startup_ns=%.3f",
                         code, vtune, frequency_hz, settled_vpp_v, startup_ns);
            end
        end
        $finish;
    end

endmodule
