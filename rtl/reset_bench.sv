// Counter reset testbench
`timescale 1ns / 1ps

module reset_bench;

    localparam real RefHalfNs = 5.0;
    localparam real DivHalfNs = 1.4545;
    localparam integer DoneEdges = 200;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_start = 1'b0;
    logic       div8 = 1'b0;
    logic       div_run = 1'b1;
    logic [7:0] limit_lo = 8'd100;
    logic [7:0] limit_hi = 8'd120;

    wire [7:0]  count;
    wire        test_done;
    wire        test_pass;

    freq_counter counter (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .test_start(test_start),
        .div8      (div8),
        .limit_lo  (limit_lo),
        .limit_hi  (limit_hi),
        .count     (count),
        .test_done (test_done),
        .test_pass (test_pass)
    );

    always #(RefHalfNs) ref_clk = ~ref_clk;

    // div8 near 2.75 GHz over 8, resting low while div_run is low
    always begin
        #(DivHalfNs);
        div8 = div_run ? ~div8 : 1'b0;
    end

    // Sample every output bit at both edges of both clocks
    bit     sampling = 1'b0;
    integer samples = 0;
    integer unknown_bits = 0;

    task automatic sample();
        logic [9:0] outputs;
        integer bit_index;
        outputs = {count, test_done, test_pass};
        samples = samples + 1;
        for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endtask

    always @(posedge ref_clk or negedge ref_clk) if (sampling) sample();
    always @(posedge div8 or negedge div8) if (sampling) sample();

    // Run one count and wait for its result
    task automatic count_once(input string name);
        integer edges;
        $display("%s: test_start raised", name);
        @(posedge ref_clk);
        #3.0 test_start = 1'b1;
        repeat (6) @(posedge ref_clk);
        #3.0 test_start = 1'b0;
        edges = 6;
        while (test_done !== 1'b1 && edges < DoneEdges) begin
            @(posedge ref_clk);
            edges = edges + 1;
        end
        if (test_done !== 1'b1)
            $fatal(1, "%s: no test_done within %0d ref_clk cycles", name, DoneEdges);
        $display("%s: test_done after %0d ref_clk cycles, count %0d, test_pass %b",
                 name, edges, count, test_pass);
    endtask

    initial begin
        // Assert reset with both clocks running and test_start toggling
        #12.3 rst_n = 1'b0;
        $display("rst_n low with div8 running");

        // Outputs hold X until the first reset, so sampling starts once
        // rst_n has been low for one ref_clk cycle
        #(2.0 * RefHalfNs);
        sampling = 1'b1;
        repeat (5) begin
            repeat (2) @(posedge ref_clk);
            #3.0 test_start = ~test_start;
        end

        // Stop div8 and keep reset low
        div_run = 1'b0;
        $display("div8 stopped, rst_n still low");
        repeat (10) @(posedge ref_clk);
        #3.0 test_start = 1'b0;

        // Release reset with div8 stopped and count into the timeout
        repeat (2) @(posedge ref_clk);
        #4.1 rst_n = 1'b1;
        $display("rst_n released with div8 stopped");
        repeat (4) @(posedge ref_clk);
        count_once("count without div8");

        // Start div8 and count
        div_run = 1'b1;
        $display("div8 started");
        repeat (10) @(posedge ref_clk);
        count_once("count with div8");

        // Reset in the middle of a count, then count again
        @(posedge ref_clk);
        #3.0 test_start = 1'b1;
        repeat (20) @(posedge ref_clk);
        #2.2 rst_n = 1'b0;
        $display("rst_n low during a count");
        test_start = 1'b0;
        repeat (5) @(posedge ref_clk);
        #6.7 rst_n = 1'b1;
        $display("rst_n released");
        repeat (4) @(posedge ref_clk);
        count_once("count after reset");

        sampling = 1'b0;
        $display("%0d samples of 10 output bits", samples);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

    // Guard against a run that never finishes
    initial begin
        #100000.0;
        $fatal(1, "reset bench did not finish within 100 us");
    end

endmodule
