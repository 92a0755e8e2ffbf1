// ----------------------------------------------------------------------------
// bawosc_seq_reset.sv: unknown outputs after reset, in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bawosc_seq_reset;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic det = 1'b0;
    logic boost, det_en, ready, timeout;
    int unknowns = 0;
    int samples  = 0;

    bawosc_seq dut (.*);

    always #15.625 clk = ~clk;

    // Every register starts unknown in Icarus, so EN low alone must make
    // every output known before the first clock edge.
    task automatic sample();
        samples++;
        if ((^{boost, det_en, ready, timeout}) === 1'bx) begin
            unknowns++;
            $display("unknown output at %0.2f ns: %b%b%b%b", $realtime, boost, det_en, ready, timeout);
        end
    endtask

    initial begin
        #1 sample();
        repeat (8) #10 sample();

        en = 1'b1;
        repeat (400) #10 sample();

        det = 1'b1;
        repeat (40) #10 sample();

        en = 1'b0;
        repeat (8) #10 sample();

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
