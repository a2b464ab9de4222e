// ---------------------------------------------------------------------------------------------------
// seq_reset.sv : wake_seq outputs from reset
// ---------------------------------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_reset;

    localparam real PERIOD = 31.25;

    logic clk    = 1'b0;
    logic rst_n  = 1'bx;
    logic wake   = 1'bx;
    logic amp_ok = 1'bx;
    logic en_core, en_buf, ready, timeout;

    bit after_reset        = 1'b0;
    int samples            = 0;
    int unknown_outputs    = 0;
    int unknown_before     = 0;
    int unknown_inputs     = 0;

    wake_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .wake    (wake),
        .amp_ok  (amp_ok),
        .en_core (en_core),
        .en_buf  (en_buf),
        .ready   (ready),
        .timeout (timeout)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // sampling
    // Each output is read just after each rising edge and at mid-cycle; inputs never change there.
    task automatic sample();
        logic [3:0] outputs;
        outputs = {en_core, en_buf, ready, timeout};
        if ($isunknown({wake, amp_ok}))
            unknown_inputs = unknown_inputs + 1;
        for (int i = 0; i < 4; i++) begin
            if (after_reset) begin
                samples = samples + 1;
                if ($isunknown(outputs[i])) begin
                    unknown_outputs = unknown_outputs + 1;
                    $display("UNKNOWN %0.3f ns: output %0d = %b", $realtime, 3 - i, outputs[i]);
                end
            end else if ($isunknown(outputs[i])) begin
                unknown_before = unknown_before + 1;
            end
        end
    endtask

    always @(posedge clk) begin
        #0.25 sample();
        #15.0 sample();
    end

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // power-up: reset, wake and amp_ok unknown
        wait_edges(4);

        // reset asserted off the edge, the inputs still unknown
        #7.0 rst_n = 1'b0;
        after_reset = 1'b1;
        wait_edges(4);

        // released asleep, amp_ok still unknown
        #2.0 wake = 1'b0;
        #1.0 rst_n = 1'b1;
        wait_edges(4);
        #9.0 amp_ok = 1'b0;

        // a run to ready
        wait_edges(1);
        #2.0 wake = 1'b1;
        wait_edges(5);
        #11.0 amp_ok = 1'b1;
        wait_edges(6);
        #2.0 wake = 1'b0;
        #3.0 amp_ok = 1'b0;
        wait_edges(3);

        // a run to the timeout
        #2.0 wake = 1'b1;
        wait_edges(22);
        #2.0 wake = 1'b0;
        wait_edges(3);

        $display("unknown_before_reset = %0d", unknown_before);
        $display("unknown_input_samples = %0d", unknown_inputs);
        $display("output_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
