// ==============================================================================
// desqo_ctrl_reset_tb.sv  Unknown outputs of desqo_ctrl from reset on
// ==============================================================================

`timescale 1ns / 1ps

module desqo_ctrl_reset_tb;

    logic        refck = 1'b0;
    logic        divck = 1'b0;
    logic        rst_n;
    logic        bbpd_q = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [4:0]  band;
    logic [2:0]  pump_trim;
    logic [5:0]  bbpd_trim;
    logic        hold;
    logic        bias_en;
    logic        mc;
    logic [9:0]  code;
    logic        lock;
    logic        lms_done;
    logic        lms_fail;
    logic        band_fail;

    desqo_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // The divider clock runs near 100 MHz with its own phase, or stands still
    // at whatever level it had when divider_running fell.
    logic    divider_running = 1'b0;
    realtime divider_half = 4.9;

    always #5 refck = ~refck;

    initial begin
        #1.3;
        forever begin
            #(divider_half);
            if (divider_running)
                divck = ~divck;
        end
    end

    // Flop decisions from a fixed-seed LFSR, changed on the falling edge
    logic [15:0] lfsr = 16'hACE1;

    always @(negedge refck) begin
        lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bbpd_q <= lfsr[0];
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    localparam int PORTS = 12;

    string       phase = "start";
    logic        checking = 1'b0;
    logic [PORTS-1:0] seen_unknown = '0;
    int unsigned samples = 0;
    int unsigned value_errors = 0;

    // Icarus 13 returns 1 from $isunknown on a concatenation, so each port is
    // tested alone by its reduction XOR.
    function automatic logic [PORTS-1:0] unknown_ports();
        return {(^reg_rdata) === 1'bx, (^band) === 1'bx, (^pump_trim) === 1'bx,
                (^bbpd_trim) === 1'bx, hold === 1'bx || hold === 1'bz,
                bias_en === 1'bx || bias_en === 1'bz, mc === 1'bx || mc === 1'bz,
                (^code) === 1'bx, lock === 1'bx || lock === 1'bz,
                lms_done === 1'bx || lms_done === 1'bz, lms_fail === 1'bx || lms_fail === 1'bz,
                band_fail === 1'bx || band_fail === 1'bz};
    endfunction

    string names [PORTS] = '{"reg_rdata", "band", "pump_trim", "bbpd_trim", "hold", "bias_en",
                             "mc", "code", "lock", "lms_done", "lms_fail", "band_fail"};

    always #0.5 begin
        logic [PORTS-1:0] unknown;
        if (checking) begin
            samples++;
            unknown = unknown_ports();
            for (int i = 0; i < PORTS; i++) begin
                if (unknown[PORTS-1-i] && !seen_unknown[PORTS-1-i])
                    $display("unknown %s at %0t (%s)", names[i], $realtime, phase);
            end
            seen_unknown |= unknown;
        end
    end

    task automatic expect_value(string what, logic [15:0] actual, logic [15:0] expected);
        if (actual !== expected) begin
            value_errors++;
            $display("FAIL %s = %0d at %0t (%s), expected %0d", what, actual, $realtime, phase, expected);
        end
    endtask

    // Every address is read in turn, so that reg_rdata is checked on each of them
    task automatic read_all();
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #2;
        end
        reg_addr = '0;
    endtask

    task automatic expect_reset_state();
        expect_value("band",      16'(band),      16'd16);
        expect_value("pump_trim", 16'(pump_trim), 16'd6);
        expect_value("bbpd_trim", 16'(bbpd_trim), 16'd32);
        expect_value("hold",      16'(hold),      16'd1);
        expect_value("bias_en",   16'(bias_en),   16'd0);
        expect_value("mc",        16'(mc),        16'd1);
        expect_value("code",      16'(code),      16'd0);
        expect_value("lock",      16'(lock),      16'd0);
        expect_value("lms_done",  16'(lms_done),  16'd0);
        expect_value("lms_fail",  16'(lms_fail),  16'd0);
        expect_value("band_fail", 16'(band_fail), 16'd0);
        reg_addr = 4'd0; #1 expect_value("control",   reg_rdata, 16'd5);
        reg_addr = 4'd1; #1 expect_value("frac",      reg_rdata, 16'd40960);
        reg_addr = 4'd2; #1 expect_value("band reg",  reg_rdata, 16'd16);
        reg_addr = 4'd3; #1 expect_value("k",         reg_rdata, 16'd40960);
        reg_addr = 4'd4; #1 expect_value("pump base", reg_rdata, 16'd6);
        reg_addr = 4'd5; #1 expect_value("trim",      reg_rdata, 16'd32);
        reg_addr = 4'd6; #1 expect_value("status",    reg_rdata, 16'd0);
        reg_addr = 4'd7; #1 expect_value("hold code", reg_rdata, 16'd512);
        reg_addr = 4'd0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int unsigned count;
        $timeformat(-9, 1, " ns", 0);

        // rst_n goes from x to 0 at time zero, which is the edge the flops see
        rst_n = 1'b0;
        #0.2;
        checking = 1'b1;

        phase = "reset, divider still";
        #300;
        expect_reset_state();
        read_all();

        phase = "reset, divider running";
        divider_running = 1'b1;
        #300;
        expect_reset_state();
        read_all();

        // The search's first race gets no answer, so band_fail follows
        phase = "running, divider still";
        divider_running = 1'b0;
        #2.3 rst_n = 1'b1;
        #12000;
        expect_value("band_fail", 16'(band_fail), 16'd1);
        expect_value("hold", 16'(hold), 16'd1);
        reg_addr = 4'd6;
        #1 expect_value("state", 16'(reg_rdata[7:4]), 16'd8);
        read_all();

        // Reset between clock edges while running
        phase = "reset while running";
        divider_running = 1'b1;
        #1000.7 rst_n = 1'b0;
        #0.4;
        expect_reset_state();
        #200;

        // Full sequence with a divider at the reference rate and random decisions
        phase = "running, divider running";
        divider_half = 5.0;
        #3.1 rst_n = 1'b1;
        for (count = 0; count < 50; count++) begin
            #1000;
            read_all();
        end

        // Divider stopped in lock
        phase = "divider stopped while running";
        divider_running = 1'b0;
        #20000;
        read_all();

        checking = 1'b0;
        count = 0;
        for (int i = 0; i < PORTS; i++)
            count += seen_unknown[i];
        $display("reset_value_errors = %0d", value_errors);
        $display("unknown_outputs = %0d", count);
        if (count != 0 || value_errors != 0)
            $fatal(1, "desqo_ctrl reset test failed");
        $display("PASS desqo_ctrl reset: %0d samples", samples);
        $finish;
    end

endmodule
