// ==============================================================================
// frac_accum_tb.sv  Self-checking testbench for frac_accum
// ==============================================================================

`timescale 1ns / 1ps

module frac_accum_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] frac = '0;
    logic [15:0] k = '0;
    logic        integer_mode = 1'b0;
    logic [9:0]  hold_code = '0;
    logic        mc;
    logic [9:0]  code;
    logic [7:0]  residue;

    int unsigned errors = 0;
    int unsigned checks = 0;
    int unsigned mc_ones = 0;

    frac_accum dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .frac         (frac),
        .k            (k),
        .integer_mode (integer_mode),
        .hold_code    (hold_code),
        .mc           (mc),
        .code         (code),
        .residue      (residue)
    );

    // 100 MHz reference clock
    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // The accumulator as specified, followed by the two stages that take k one
    // edge after the update and hold_code at the output edge.
    int unsigned spec_acc;
    logic        spec_carry;
    logic        spec_held;
    logic        stage_carry;
    logic        stage_held;
    int unsigned stage_code;
    int unsigned stage_residue;
    logic        expected_mc;
    int unsigned expected_code;
    int unsigned expected_residue;

    function automatic int unsigned rounded_code(int unsigned gain, int unsigned residue);
        longint unsigned scaled;
        scaled = (2 * longint'(gain) * residue + (longint'(1) << 22)) >> 23;
        return (scaled > 1023) ? 1023 : int'(scaled);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            spec_acc         = 0;
            spec_carry       = 1'b1;
            spec_held        = 1'b0;
            stage_carry      = 1'b1;
            stage_held       = 1'b0;
            stage_code       = 0;
            stage_residue    = 0;
            expected_mc      = 1'b1;
            expected_code    = 0;
            expected_residue = 0;
        end else begin
            expected_mc      = stage_carry;
            expected_code    = stage_held ? hold_code : stage_code;
            expected_residue = stage_residue;

            stage_carry   = spec_carry;
            stage_held    = spec_held;
            stage_code    = rounded_code(k, spec_acc);
            stage_residue = spec_acc;

            spec_held = integer_mode;
            if (integer_mode) begin
                spec_acc   = 0;
                spec_carry = 1'b1;
            end else begin
                spec_carry = (spec_acc + frac) >= 65536;
                spec_acc   = (spec_acc + frac) % 65536;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Icarus 13 returns 1 from $isunknown on a concatenation, so unknown bits
    // are caught by the reduction XOR instead.
    task automatic check(string what, logic expected_mc, int unsigned expected_code,
                         int unsigned expected_residue);
        checks++;
        if ((^{mc, code, residue}) === 1'bx || mc !== expected_mc || code !== expected_code[9:0]
            || residue !== expected_residue[15:8]) begin
            errors++;
            if (errors <= 20)
                $display("FAIL %s at %0t: frac=%0d k=%0d mode=%b mc=%b code=%0d residue=%0d, expected %b %0d %0d",
                         what, $time, frac, k, integer_mode, mc, code, residue, expected_mc, expected_code,
                         expected_residue);
        end
    endtask

    always @(posedge clk) begin
        #2;
        check("sequence", expected_mc, expected_code, expected_residue);
        mc_ones += mc;
    end

    task automatic check_count(string what, int unsigned actual, int unsigned expected);
        checks++;
        if (actual != expected) begin
            errors++;
            $display("FAIL %s for frac=%0d: %0d, expected %0d", what, frac, actual, expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        #1 check("reset", 1'b1, 0, 0);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    int unsigned gains [4] = '{20480, 40960, 60160, 65535};
    int unsigned words [3] = '{40960, 16384, 63570};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Fractional mode from reset, every gain and word
        foreach (gains[g]) begin
            foreach (words[w]) begin
                @(negedge clk);
                k = gains[g];
                frac = words[w];
                apply_reset();
                repeat (10) @(negedge clk);
                mc_ones = 0;
                repeat (256) @(negedge clk);
                if (frac == 40960) check_count("divide-by-16 cycles in 256", mc_ones, 160);
                if (frac == 16384) check_count("divide-by-16 cycles in 256", mc_ones, 64);
                repeat (200) @(negedge clk);
            end
        end

        // Saturation at full-scale gain
        @(negedge clk);
        k = 65535;
        frac = 65535;
        apply_reset();
        repeat (40) @(negedge clk);

        // Integer mode, then back to fractional from an empty accumulator
        k = 40960;
        foreach (words[w]) begin
            integer_mode = 1'b1;
            hold_code = 10'(w * 500 + 23);
            repeat (20) @(negedge clk);
            integer_mode = 1'b0;
            frac = words[w];
            repeat (40) @(negedge clk);
        end

        // Word changed while running, then the gain stepped every edge
        frac = 16384;
        repeat (20) @(negedge clk);
        frac = 63570;
        for (int i = 0; i < 40; i++) begin
            k = 16'(40960 + (i % 7) * 1000);
            @(negedge clk);
        end

        // Reset asserted between clock edges
        rst_n = 1'b0;
        #1 check("asynchronous reset", 1'b1, 0, 0);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);

        if (errors == 0) begin
            $display("PASS frac_accum: %0d checks", checks);
            $finish;
        end
        $display("FAIL frac_accum: %0d of %0d checks", errors, checks);
        $fatal(1);
    end

endmodule
