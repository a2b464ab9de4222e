// ---------------------------------------------------------------------------------------------------
// seq_tb.sv : wake_seq against its reference model
// ---------------------------------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_tb;

    localparam real         PERIOD         = 31.25;
    localparam int unsigned SEED           = 20261224;
    localparam int          RANDOM_CYCLES  = 20000;
    localparam int          TIMEOUT_CLOCKS = 16;
    localparam int          SHOWN_FAILURES = 40;

    logic clk    = 1'b0;
    logic rst_n  = 1'b0;
    logic wake   = 1'b0;
    logic amp_ok = 1'b0;
    logic en_core, en_buf, ready, timeout;

    int checks   = 0;
    int failures = 0;
    int seed     = SEED;
    int releases = 0;
    int timeouts = 0;
    int resets   = 0;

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

    // ===============================================================================================
    // reference model
    // ===============================================================================================
    // edges: clock edges since en_core rose (0 at that edge). heard: the first of those edges, from
    // the next one on, at which amp_ok was high; amp_ok at the edge that raises en_core is a flag
    // left from the last run and is not heard. The buffers are released the edge after amp_ok is
    // heard and ready follows one edge later; heard at edge 16 or later is a timeout instead.

    bit model_awake;
    bit model_timed_out;
    int edges;
    int heard;

    function automatic void model_sleep();
        model_awake     = 1'b0;
        model_timed_out = 1'b0;
        edges           = 0;
        heard           = -1;
    endfunction

    function automatic bit model_released(int after);
        return model_awake && heard >= 1 && heard < TIMEOUT_CLOCKS && edges >= heard + after;
    endfunction

    initial model_sleep();

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n || !wake) begin
            model_sleep();
        end else if (!model_awake) begin
            model_sleep();
            model_awake = 1'b1;
        end else begin
            edges = edges + 1;
            if (heard < 0 && amp_ok)
                heard = edges;
            if (edges == TIMEOUT_CLOCKS && (heard < 0 || heard >= TIMEOUT_CLOCKS))
                model_timed_out = 1'b1;
        end
    end

    // coverage
    always @(posedge clk) begin
        #0.1;
        if (model_released(1) && edges == heard + 1)
            releases = releases + 1;
        if (model_timed_out && edges == TIMEOUT_CLOCKS)
            timeouts = timeouts + 1;
    end

    always @(negedge rst_n)
        resets = resets + 1;

    // ===============================================================================================
    // comparison
    // ===============================================================================================

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= SHOWN_FAILURES)
                $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic compare_output(input string name, input logic got, input bit expected);
        check(got === expected, $sformatf("%s = %b, model %b (edges %0d, heard %0d)",
                                          name, got, expected, edges, heard));
    endtask

    task automatic compare(input string where);
        compare_output({where, " en_core"}, en_core, model_awake);
        compare_output({where, " en_buf"},  en_buf,  model_released(1));
        compare_output({where, " ready"},   ready,   model_released(2));
        compare_output({where, " timeout"}, timeout, model_timed_out);
    endtask

    // Inputs never change at 0.25 ns or 15 ns after a rising edge, so both samples are race-free.
    always @(posedge clk) begin
        #0.25 compare("edge");
        #14.75 compare("mid");
    end

    // ===============================================================================================
    // drive
    // ===============================================================================================

    // wake from a register of the node's logic on the same clock
    task automatic set_wake(input logic value);
        @(posedge clk);
        #2.0 wake = value;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    typedef enum {EN_CORE, EN_BUF, READY, TIMEOUT} output_name;

    function automatic logic output_value(input output_name name);
        case (name)
            EN_CORE: return en_core;
            EN_BUF:  return en_buf;
            READY:   return ready;
            default: return timeout;
        endcase
    endfunction

    // edges from now until the output is high, at most limit
    task automatic edges_until(input output_name name, input int limit, output int count);
        count = 0;
        while (output_value(name) !== 1'b1 && count <= limit) begin
            @(posedge clk);
            #0.25;
            count = count + 1;
        end
    endtask

    task automatic go_to_sleep();
        set_wake(1'b0);
        amp_ok = 1'b0;
        wait_edges(2);
    endtask

    // ===============================================================================================
    // directed cases
    // ===============================================================================================

    task automatic case_normal();
        int rise, latency, gap;

        set_wake(1'b1);
        edges_until(EN_CORE, 2, rise);
        check(rise == 1, $sformatf("normal: en_core %0d edges after wake, not 1", rise));
        wait_edges(5);
        #7.3 amp_ok = 1'b1;
        edges_until(EN_BUF, 4, latency);
        check(latency <= 2, $sformatf("normal: en_buf %0d edges after amp_ok, over 2", latency));
        edges_until(READY, 4, gap);
        check(gap == 1, $sformatf("normal: ready %0d edges after en_buf, not 1", gap));
        wait_edges(4);
        check(timeout === 1'b0, "normal: timeout after a release");
        set_wake(1'b0);
        #0.5 amp_ok = 1'b0;
        @(posedge clk) #0.25;
        check({en_core, en_buf, ready, timeout} === 4'b0, "normal: outputs high one edge after wake fell");
        wait_edges(2);
    endtask

    task automatic case_timeout();
        int rise;

        set_wake(1'b1);
        edges_until(EN_CORE, 2, rise);
        edges_until(TIMEOUT, 40, rise);
        check(rise == TIMEOUT_CLOCKS,
              $sformatf("timeout: %0d edges after en_core, not %0d", rise, TIMEOUT_CLOCKS));
        check(en_buf === 1'b0 && ready === 1'b0, "timeout: buffers released with the timeout");

        // amp_ok after the timeout
        #9.1 amp_ok = 1'b1;
        repeat (12) begin
            @(posedge clk) #0.25;
            check(en_buf === 1'b0 && ready === 1'b0, "late amp_ok: buffers released after the timeout");
            check(timeout === 1'b1, "late amp_ok: timeout fell while awake");
        end
        go_to_sleep();
        check(timeout === 1'b0, "timeout: still high in sleep");
    endtask

    // amp_ok first heard at the given edge after en_core
    task automatic case_heard_at(input int edge_count);
        int rise;

        set_wake(1'b1);
        edges_until(EN_CORE, 2, rise);
        wait_edges(edge_count - 1);
        #11.2 amp_ok = 1'b1;
        wait_edges(4);
        #0.25;
        if (edge_count < TIMEOUT_CLOCKS) begin
            check(en_buf === 1'b1 && ready === 1'b1,
                  $sformatf("amp_ok at edge %0d: buffers not released", edge_count));
            check(timeout === 1'b0, $sformatf("amp_ok at edge %0d: timeout", edge_count));
        end else begin
            check(en_buf === 1'b0 && ready === 1'b0,
                  $sformatf("amp_ok at edge %0d: buffers released", edge_count));
            check(timeout === 1'b1, $sformatf("amp_ok at edge %0d: no timeout", edge_count));
        end
        go_to_sleep();
    endtask

    task automatic case_wake_gap(input bit flag_stays);
        int rise, latency;

        set_wake(1'b1);
        wait_edges(3);
        #5.5 amp_ok = 1'b1;
        edges_until(READY, 5, rise);

        // one clock of sleep, the detector's flag still high or just falling
        set_wake(1'b0);
        if (!flag_stays)
            #4.0 amp_ok = 1'b0;
        set_wake(1'b1);
        edges_until(EN_CORE, 3, rise);
        check(rise == 1, "wake gap: en_core not back one edge after wake");
        check(en_buf === 1'b0 && ready === 1'b0, "wake gap: stale amp_ok released the buffers");
        if (flag_stays) begin
            edges_until(EN_BUF, 4, latency);
            check(latency == 2, $sformatf("wake gap: en_buf %0d edges after en_core, not 2", latency));
        end else begin
            wait_edges(3);
            check(en_buf === 1'b0, "wake gap: buffers released with amp_ok low");
            #3.3 amp_ok = 1'b1;
            edges_until(EN_BUF, 4, latency);
            check(latency <= 2, $sformatf("wake gap: en_buf %0d edges after amp_ok, over 2", latency));
        end
        edges_until(READY, 4, rise);
        check(rise == 1, $sformatf("wake gap: ready %0d edges after en_buf, not 1", rise));
        go_to_sleep();
    endtask

    task automatic case_amp_ok_one_clock();
        int rise;

        set_wake(1'b1);
        wait_edges(4);
        #20.0 amp_ok = 1'b1;
        #(PERIOD) amp_ok = 1'b0;
        edges_until(READY, 4, rise);
        check(en_buf === 1'b1 && ready === 1'b1, "one-clock amp_ok: buffers not released");
        repeat (20) begin
            @(posedge clk) #0.25;
            check(en_buf === 1'b1 && ready === 1'b1 && timeout === 1'b0,
                  "one-clock amp_ok: release not held");
        end
        go_to_sleep();
    endtask

    // state: 0 sleep, 1 waiting, 2 amp_ok in the synchroniser, 3 en_buf, 4 ready, 5 timed out
    task automatic case_reset_in(input int state);
        int rise;

        if (state > 0)
            set_wake(1'b1);
        case (state)
            0: wait_edges(3);
            1: wait_edges(6);
            2: begin wait_edges(3); #6.0 amp_ok = 1'b1; @(posedge clk); end
            3: begin wait_edges(3); #6.0 amp_ok = 1'b1; edges_until(EN_BUF, 4, rise); end
            4: begin wait_edges(3); #6.0 amp_ok = 1'b1; edges_until(READY, 5, rise); end
            5: edges_until(TIMEOUT, 20, rise);
        endcase

        #8.7 rst_n = 1'b0;
        #0.5;
        check({en_core, en_buf, ready, timeout} === 4'b0,
              $sformatf("reset in state %0d: outputs not cleared at once", state));
        wait_edges(2);
        #0.25;
        check({en_core, en_buf, ready, timeout} === 4'b0,
              $sformatf("reset in state %0d: outputs high under reset", state));
        amp_ok = 1'b0;

        // released with wake high: the sequence starts again
        #3.0 rst_n = 1'b1;
        if (state > 0) begin
            edges_until(EN_CORE, 2, rise);
            check(rise == 1, $sformatf("reset in state %0d: en_core not back one edge after", state));
            edges_until(TIMEOUT, 40, rise);
            check(rise == TIMEOUT_CLOCKS,
                  $sformatf("reset in state %0d: timeout %0d edges after en_core", state, rise));
        end
        go_to_sleep();
    endtask

    // ===============================================================================================
    // seeded random timing
    // ===============================================================================================

    function automatic int unsigned draw(input int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic real random_offset();
        real offset;
        offset = 0.5 + real'(draw(30000)) / 1000.0;
        if (offset > 14.9 && offset < 15.1)
            offset = offset + 0.3;
        return offset;
    endfunction

    task automatic random_run(input int cycles);
        int  wake_left  = 0;
        int  reset_left = 0;
        real wake_at, amp_at, reset_at;

        repeat (cycles) begin
            @(posedge clk);
            wake_at  = 1.0 + real'(draw(2000)) / 1000.0;
            amp_at   = random_offset();
            reset_at = random_offset();
            fork
                begin
                    #(wake_at);
                    if (wake_left <= 0) begin
                        wake = ~wake;
                        if (wake)
                            wake_left = (draw(4) == 0) ? 17 + draw(8) : 1 + draw(30);
                        else
                            wake_left = (draw(3) == 0) ? 1 : 1 + draw(6);
                    end
                    wake_left = wake_left - 1;
                end
                begin
                    #(amp_at);
                    if (draw(10) == 0)
                        amp_ok = ~amp_ok;
                end
                begin
                    #(reset_at);
                    if (reset_left > 0) begin
                        reset_left = reset_left - 1;
                        if (reset_left == 0)
                            rst_n = 1'b1;
                    end else if (draw(800) == 0) begin
                        rst_n      = 1'b0;
                        reset_left = 1 + draw(3);
                    end
                end
            join
        end
        rst_n = 1'b1;
        go_to_sleep();
    endtask

    // ===============================================================================================
    // run
    // ===============================================================================================

    initial begin
        // reset
        wait_edges(3);
        #4.1 rst_n = 1'b1;
        wait_edges(2);

        case_normal();
        case_timeout();
        case_heard_at(1);
        case_heard_at(TIMEOUT_CLOCKS - 1);
        case_heard_at(TIMEOUT_CLOCKS);
        case_wake_gap(1'b1);
        case_wake_gap(1'b0);
        case_amp_ok_one_clock();
        for (int state = 0; state <= 5; state++)
            case_reset_in(state);

        random_run(RANDOM_CYCLES);

        $display("releases = %0d", releases);
        $display("timeouts = %0d", timeouts);
        $display("resets = %0d", resets);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
