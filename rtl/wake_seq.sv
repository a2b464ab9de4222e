`timescale 1ns/1ps
// wake_seq: wake-up sequencer of the berthquad macro.
//
// clk     32 MHz from the node.
// rst_n   asynchronous, active low; every output is 0 after reset.
// wake    synchronous to clk, from the node's logic. High: run; low: sleep at the next edge.
// amp_ok  the detector's flag, asynchronous: taken through a two-flop synchroniser (s1, s2).
//
// en_core  rises at the first clock edge that sees wake high (within one clock of wake).
// en_buf   releases the buffers at the clock edge where the second synchroniser stage takes
// ready    amp_ok: within two clock edges of amp_ok. They are decoded from s2 and the state,
//          with no third register (wake budget, DR-11).
// timeout  rises at the 16th clock edge after en_core if the buffers are not released by then
//          (that edge included); it holds, and blocks a late release, until sleep.
//
// States, from three flip-flops:
//   sleep    active = 0                  all outputs low; s1, s2, count, timed_out cleared
//   waiting  active = 1, s2 = 0, to = 0  core on, counting clocks, waiting for amp_ok
//   running  active = 1, s2 = 1          core and buffers on, ready
//   failed   active = 1, to = 1          core on, buffers off, timeout
// s2 holds once set (its input is s1 | s2), so a detector flag that drops while running does not
// take the buffers off; only wake low does.
//
// Both synchroniser stages are cleared whenever the state is sleep and at the edge that enters
// it, so a one-clock gap in wake cannot release the buffers or raise ready from the stale
// synchronised amp_ok of the run before: after a gap, ready waits for two new edges of amp_ok.
// Clearing at the entering edge also means active and s2 never change in opposite directions at
// one edge, so en_buf = active & s2 cannot glitch.
module wake_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic amp_ok,
    output logic en_core,
    output logic en_buf,
    output logic ready,
    output logic timeout
);

    localparam int unsigned TIMEOUT_CLOCKS = 16;

    logic       active;     // state: core enabled
    logic       s1, s2;     // two-flop synchroniser of amp_ok (s2 holds once set)
    logic       timed_out;  // state: no release within TIMEOUT_CLOCKS
    logic [3:0] count;      // clocks since en_core, saturating at TIMEOUT_CLOCKS - 1

    // Stay in, or go to, sleep at this edge: clear the synchroniser and the timer.
    logic clear;
    assign clear = !active || !wake;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            s1        <= 1'b0;
            s2        <= 1'b0;
            timed_out <= 1'b0;
            count     <= 4'd0;
        end else begin
            active <= wake;
            if (clear) begin
                s1        <= 1'b0;
                s2        <= 1'b0;
                timed_out <= 1'b0;
                count     <= 4'd0;
            end else begin
                s1 <= amp_ok;
                // Release and timeout exclude each other at every edge.
                s2 <= (s1 || s2) && !timed_out;
                if (count == 4'(TIMEOUT_CLOCKS - 1) && !s1 && !s2)
                    timed_out <= 1'b1;
                if (count != 4'(TIMEOUT_CLOCKS - 1))
                    count <= count + 4'd1;
            end
        end
    end

    assign en_core = active;
    assign en_buf  = active && s2;
    assign ready   = active && s2;
    assign timeout = timed_out;

endmodule
