// ----------------------------------------------------------------------------
// bawosc_seq_tb.sv: self-checking testbench of the start-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bawosc_seq_tb;

    localparam real PERIOD    = 31.25;
    localparam real BOOST_MAX = 3000.0;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic det = 1'b0;
    logic boost, det_en, ready, timeout;

    int failures = 0;
    int checks   = 0;
    real clock_phase = 0.0;

    bawosc_seq dut (.*);

    // clock with a settable phase
    initial begin
        #(clock_phase);
        forever #(PERIOD / 2) clk = ~clk;
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // READY never rises during the boost
    always @(posedge ready) check(!boost, "READY rose while BOOST is high");
    always @(posedge boost) check(!ready && !timeout, "BOOST rose with READY or TIMEOUT high");

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic wake_with_trip(input real trip, output real release_time);
        real start;
        en = 1'b1;
        start = $realtime;
        #0.1 check(boost === 1'b1, "BOOST follows EN within one gate");
        check(det_en === 1'b0 && ready === 1'b0 && timeout === 1'b0, "outputs low at the enable edge");

        fork
            begin
                #(trip - 0.1) det = 1'b1;
            end
            begin
                @(posedge det_en);
                check($realtime - start >= 5 * PERIOD - 0.5, "DET_EN rises four clocks after the release");
                check($realtime - start <= 6 * PERIOD + 0.5, "DET_EN rises within six clocks of EN");
            end
        join

        @(negedge boost);
        release_time = $realtime - start;
        check(release_time >= trip + 2 * PERIOD - 0.5, "boost ends no sooner than two synchronized samples");
        check(release_time <= trip + 4 * PERIOD + 0.5, "boost ends within four clocks of DET");
        #0.1 check(ready === 1'b1, "READY rises when BOOST falls");
        check(timeout === 1'b0, "no TIMEOUT after a detected amplitude");
        check(det_en === 1'b0, "DET_EN falls with BOOST");
    endtask

    task automatic wake_without_trip(output real release_time);
        real start;
        en = 1'b1;
        start = $realtime;
        @(negedge boost);
        release_time = $realtime - start;
        check(release_time <= BOOST_MAX, $sformatf("BOOST within 3.0 us, lasted %0.1f ns", release_time));
        #0.1 check(timeout === 1'b1, "TIMEOUT after a dead detector");
        check(ready === 1'b0, "READY stays low after a timeout");
        check(det_en === 1'b0, "DET_EN falls with the timeout");
    endtask

    task automatic disable_and_check();
        en = 1'b0;
        det = 1'b0;
        #0.1 check(boost === 1'b0 && det_en === 1'b0 && ready === 1'b0 && timeout === 1'b0,
                   "every output low within one gate of EN falling");
    endtask

    real release_time;
    real longest;

    initial begin
        #100;

        // normal wake
        #(7.3);
        wake_with_trip(700.0, release_time);
        #500 check(ready === 1'b1 && boost === 1'b0, "READY holds after the release");
        disable_and_check();

        // second wake 1 us later trips again
        #1000;
        wake_with_trip(650.0, release_time);
        disable_and_check();

        // early DET glitch during the blanking is ignored
        #1000;
        en = 1'b1;
        #40 det = 1'b1;
        #20 det = 1'b0;
        #(6 * PERIOD);
        check(boost === 1'b1, "a 20 ns DET pulse in the first 100 ns keeps BOOST high");
        disable_and_check();

        // one-sample DET pulse after arming is not counted
        #1000;
        en = 1'b1;
        #(12 * PERIOD);
        @(posedge clk);
        #5 det = 1'b1;
        #20 det = 1'b0;
        #(6 * PERIOD);
        check(boost === 1'b1, "DET seen on one clock only keeps BOOST high");
        disable_and_check();

        // EN falls in the middle of the boost
        #1000;
        en = 1'b1;
        #400;
        disable_and_check();

        // dead detector at every clock phase
        longest = 0.0;
        for (int step = 0; step < 16; step++) begin
            #(1000 + step * PERIOD / 16);
            wake_without_trip(release_time);
            if (release_time > longest) longest = release_time;
            disable_and_check();
        end
        $display("longest boost = %0.2f ns", longest);

        // EN falls after READY
        #1000;
        wake_with_trip(900.0, release_time);
        #200 disable_and_check();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL: the testbench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
