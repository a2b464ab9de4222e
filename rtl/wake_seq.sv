// ---------------------------------------------------------------------------------------------------
// wake_seq.sv : berthquad wake-up sequencer
// ---------------------------------------------------------------------------------------------------
`timescale 1ns/1ps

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

    logic       active;
    logic       s1, s2;
    logic       released;
    logic       timed_out;
    logic [3:0] count;

    // Sleep at this edge, or stay in it: the synchroniser, release and timer are cleared, so a
    // one-clock gap in wake can't release the buffers from the last run's stale amp_ok.
    logic clear;
    assign clear = !active || !wake;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            s1        <= 1'b0;
            s2        <= 1'b0;
            released  <= 1'b0;
            timed_out <= 1'b0;
            count     <= 4'd0;
        end else begin
            active <= wake;
            if (clear) begin
                s1        <= 1'b0;
                s2        <= 1'b0;
                released  <= 1'b0;
                timed_out <= 1'b0;
                count     <= 4'd0;
            end else begin
                // amp_ok synchroniser, held once set
                s1 <= amp_ok;
                s2 <= (s1 || s2) && !timed_out;

                // ready one clock after the buffers: their outputs are valid quadrature by then
                released <= s2;

                // timeout
                if (count == 4'(TIMEOUT_CLOCKS - 1) && !s1 && !s2)
                    timed_out <= 1'b1;
                if (count != 4'(TIMEOUT_CLOCKS - 1))
                    count <= count + 4'd1;
            end
        end
    end

    // en_buf straight from s2 and the state, with no third register (wake budget)
    assign en_core = active;
    assign en_buf  = active && s2;
    assign ready   = active && released;
    assign timeout = timed_out;

endmodule
