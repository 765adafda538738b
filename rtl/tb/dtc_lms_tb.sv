// ==============================================================================
// dtc_lms_tb.sv  Self-checking testbench for the LMS lead and steps
// ==============================================================================

`timescale 1ns / 1ps

module dtc_lms_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        restart = 1'b0;
    logic        load = 1'b0;
    logic [15:0] load_value = '0;
    logic        run = 1'b0;
    logic        early = 1'b1;
    logic [7:0]  frac_high = '0;
    logic [7:0]  residue = '0;
    logic [2:0]  trim = 3'd6;
    logic [15:0] k;
    logic [1:0]  gear;
    logic        done;
    logic        unconverged;
    logic        saturated;
    logic        unbalanced;

    int          seed;
    int unsigned errors = 0;
    int unsigned checks = 0;

    dtc_lms dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .restart    (restart),
        .load       (load),
        .load_value (load_value),
        .run        (run),
        .check      (1'b0),
        .early      (early),
        .frac_high  (frac_high),
        .residue    (residue),
        .trim       (trim),
        .k          (k),
        .gear       (gear),
        .done        (done),
        .unconverged (unconverged),
        .saturated  (saturated),
        .unbalanced (unbalanced)
    );

    always #5 clk = ~clk;

    task automatic expect_equal(string what, int actual, int expected);
        checks++;
        if (actual != expected) begin
            errors++;
            $display("FAIL %s at %0t: %0d, expected %0d", what, $time, actual, expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Lead by the pump trim and the residue's step
    // ------------------------------------------------------------------------

    // Words of 15.97, 15.03, 15.625, 15.25, 15.5 and the ends of the table
    int unsigned words [8]      = '{63570, 1966, 40960, 16384, 32768, 8191, 57344, 65535};
    int          leads [8]      = '{-18,   18,   0,     0,     0,     1,    -1,    -64};

    // Lead at 15.97 by trim, narrower loops leading less
    int          trim_leads [8] = '{-9, -10, -12, -13, -15, -16, -18, -20};

    task automatic check_leads();
        foreach (words[w]) begin
            @(negedge clk);
            frac_high = 8'(words[w] >> 8);
            @(negedge clk);
            expect_equal($sformatf("lead of frac %0d", words[w]), int'($signed(dut.lead)), leads[w]);
        end
        foreach (trim_leads[code]) begin
            @(negedge clk);
            trim = 3'(code);
            frac_high = 8'(words[0] >> 8);
            @(negedge clk);
            expect_equal($sformatf("lead of frac %0d at trim %0d", words[0], code), int'($signed(dut.lead)),
                         trim_leads[code]);
        end
        @(negedge clk);
        trim = 3'd6;
    endtask

    // ------------------------------------------------------------------------
    // Pairing
    // ------------------------------------------------------------------------

    // With early held high, k rises exactly when the led residue of two edges
    // before the update had its top bit set.
    task automatic check_pairing(int unsigned word, int lead);
        logic [7:0]  newest;
        logic [7:0]  middle;
        logic [7:0]  paired;
        logic [7:0]  led;
        logic [15:0] previous;
        int unsigned accumulator;
        accumulator = 0;
        newest = '0;
        middle = '0;
        @(negedge clk);
        frac_high = 8'(word >> 8);
        load = 1'b1;
        load_value = 16'd40000;
        @(negedge clk);
        load = 1'b0;
        run = 1'b1;
        for (int i = 0; i < 60; i++) begin
            residue = 8'(accumulator >> 8);
            paired = middle;
            middle = newest;
            newest = residue;
            led = paired + lead[7:0];
            accumulator = (accumulator + word) % 65536;
            previous = k;
            @(negedge clk);
            if (i >= 3)
                expect_equal($sformatf("k rose at frac %0d, residue %0d", word, paired),
                             int'(k > previous), int'(led[7]));
        end
        run = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Quarter-word tracking
    // ------------------------------------------------------------------------

    task automatic check_tracking();
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        load = 1'b1;
        load_value = 16'd30000;
        @(negedge clk);
        load = 1'b0;

        // Alternate signs through the first three gears, so k ends where it began
        frac_high = 8'd0;
        residue = 8'd0;
        run = 1'b1;
        while (gear != 2'd3) begin
            early = ~early;
            @(negedge clk);
        end
        run = 1'b0;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        expect_equal("k after a load", k, 30000);

        // Four raises lift k by one word, the first three by nothing
        early = 1'b0;
        run = 1'b1;
        for (int i = 1; i <= 4; i++) begin
            @(negedge clk);
            expect_equal($sformatf("k after %0d quarter steps up", i), k, i < 4 ? 30000 : 30001);
        end
        early = 1'b1;
        repeat (8) @(negedge clk);
        run = 1'b0;
        expect_equal("k after 8 quarter steps down", k, 29999);
    endtask

    // ------------------------------------------------------------------------
    // Convergence probe
    // ------------------------------------------------------------------------

    // The flop is modelled as the sign of the gain error times the paired
    // residue's distance from its mean of 112, plus uniform noise. Signs that
    // alternate whatever the residue hold k where it was loaded, 5% off, and the
    // probe must then raise unconverged and never done.
    task automatic check_probe(bit informative);
        localparam int TRUE_K = 30000;
        logic [7:0]  newest;
        logic [7:0]  middle;
        logic [7:0]  paired;
        int unsigned accumulator;
        int unsigned updates;
        real         error;
        accumulator = 0;
        newest = '0;
        middle = '0;
        @(negedge clk);
        restart = 1'b1;
        frac_high = 8'd160;
        @(negedge clk);
        restart = 1'b0;
        load = 1'b1;
        load_value = 16'(TRUE_K * 105 / 100);
        @(negedge clk);
        load = 1'b0;
        run = 1'b1;
        for (updates = 0; updates < 12000 && !done && !unconverged; updates++) begin
            residue = 8'(accumulator >> 8);
            paired = middle;
            middle = newest;
            newest = residue;
            accumulator = (accumulator + 40960) % 65536;
            error = real'(TRUE_K - int'(k)) * (real'(paired) - 112.0) + real'($urandom_range(40000)) - 20000.0;
            early = informative ? error > 0.0 : !early;
            @(negedge clk);
        end
        run = 1'b0;
        $display("probe with %s signs: k %0d against %0d after %0d updates, done %0d, unconverged %0d",
                 informative ? "informative" : "uninformative", k, TRUE_K, updates, done, unconverged);
        expect_equal($sformatf("done, %s signs", informative ? "informative" : "uninformative"), done, informative);
        expect_equal($sformatf("unconverged, %s signs", informative ? "informative" : "uninformative"),
                     unconverged, !informative);
        if (informative)
            expect_equal("k within 0.1% after the probe", int'(k > TRUE_K * 999 / 1000 && k < TRUE_K * 1001 / 1000), 1);
        else
            expect_equal("k held 4 to 6% high", int'(k > TRUE_K * 104 / 100 && k < TRUE_K * 106 / 100), 1);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        check_leads();
        check_pairing(63570, -18);
        check_pairing(1966, 18);
        trim = 3'd0;
        check_pairing(63570, -9);
        trim = 3'd6;
        check_pairing(16384, 0);
        check_pairing(40960, 0);
        check_tracking();
        seed = 7;
        void'($urandom(seed));
        check_probe(1'b1);
        check_probe(1'b0);

        if (errors == 0) begin
            $display("PASS dtc_lms: %0d checks", checks);
            $finish;
        end
        $display("FAIL dtc_lms: %0d of %0d checks", errors, checks);
        $fatal(1);
    end

endmodule
