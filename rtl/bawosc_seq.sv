// ----------------------------------------------------------------------------
// bawosc_seq.sv: start-up sequencer of the BAW oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bawosc_seq #(
    // Clocks from the reset release to the forced end of the boost. The
    // release comes up to two clocks after the enable edge and the boost
    // falls one clock after the count ends, so 2 + 92 + 1 = 95 clocks of
    // 31.25 ns (2.97 us) keep the boost within 3.0 us of the enable edge.
    parameter int LIMIT = 92,
    parameter int BLANK = 4
) (
    input  logic clk,
    input  logic en,
    input  logic det,
    output logic boost,
    output logic det_en,
    output logic ready,
    output logic timeout
);

    // reset synchronizer
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge en)
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // detector blanking
    logic [2:0] blank_count;
    logic       armed;

    always_ff @(posedge clk or negedge run)
        if (!run)                   blank_count <= '0;
        else if (blank_count != 3'(BLANK)) blank_count <= blank_count + 3'd1;

    assign armed = (blank_count == 3'(BLANK));

    // detector synchronizer, two consecutive samples
    logic [2:0] det_sync;
    logic       seen;

    always_ff @(posedge clk or negedge run)
        if (!run) det_sync <= '0;
        else      det_sync <= {det_sync[1:0], det & armed};

    assign seen = det_sync[2] & det_sync[1];

    // timeout counter
    logic [6:0] count;
    logic       expired;

    always_ff @(posedge clk or negedge run)
        if (!run)                     count <= '0;
        else if (count != 7'(LIMIT))  count <= count + 7'd1;

    assign expired = (count == 7'(LIMIT));

    // end of boost
    logic done;
    logic timed_out;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            done      <= 1'b0;
            timed_out <= 1'b0;
        end else if (!done && (seen || expired)) begin
            done      <= 1'b1;
            timed_out <= !seen;
        end

    // Every output is gated by en, so all fall within one gate of en falling.
    // READY means the detector saw the amplitude. After a timeout it stays
    // low and TIMEOUT is high instead.
    assign boost   = en & ~done;
    assign det_en  = en & armed & ~done;
    assign ready   = en & done & ~timed_out;
    assign timeout = en & done & timed_out;

endmodule
