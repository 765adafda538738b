// ==============================================================================
// desqo_ctrl_tb.sv  desqo_ctrl around a behavioural loop
// ==============================================================================

`timescale 1ns / 1fs

module desqo_ctrl_tb;

    logic        refck = 1'b0;
    logic        divck = 1'b0;
    logic        rst_n = 1'b1;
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

    always #5 refck = ~refck;

    // ------------------------------------------------------------------------
    // Behavioural loop
    // ------------------------------------------------------------------------

    // Times are in ns. Band b sits at 3.40 GHz less 18 MHz a band at vmid, with
    // 22 MHz of reach either side. The filter acts once a reference cycle on the
    // period, with a damping near 0.8 and a natural frequency near 1 MHz.
    localparam real BAND_TOP_GHZ  = 3.40;
    localparam real BAND_STEP_GHZ = 0.018;
    localparam real REACH_GHZ     = 0.022;
    localparam real PROPORTIONAL  = 0.1 / 15.6;
    localparam real INTEGRAL      = 0.004 / 15.6;
    localparam real DTC_OFFSET    = 1.0;

    real band_shift     = 0.0;
    real dtc_lsb        = 0.001;
    real pump_offset    = 0.020;
    real flop_offset    = 0.010;
    real jitter_fs      = 500.0;
    int  seed           = 7;
    int  stuck          = -1;
    logic divider_stopped = 1'b0;

    real period_held;
    real period;
    real fb_time = 0.0;
    real ref_time = 0.0;
    real error;
    int  modulus;

    function automatic real vmid_period(logic [4:0] b);
        return 2.0 / (BAND_TOP_GHZ + band_shift - BAND_STEP_GHZ * b);
    endfunction

    // Divider, with mc sampled late in the count and the code taken at its edge
    initial begin
        period_held = vmid_period(5'd16);
        period      = period_held;
        forever begin
            #(14.0 * period);
            modulus = mc ? 16 : 15;
            #((modulus - 14) * period);
            if (!divider_stopped) begin
                divck   = 1'b1;
                fb_time = $realtime + DTC_OFFSET + code * dtc_lsb + $dist_normal(seed, 0, int'(jitter_fs)) * 1.0e-6;
                divck <= #2 1'b0;
            end
        end
    end

    // Detector, pump and filter, and the flop, all judged half a cycle after refck
    always @(posedge refck)
        ref_time = $realtime;

    always @(negedge refck) begin
        error = fb_time - ref_time;
        if (error > 5.0)
            error = 5.0;
        if (error < -5.0)
            error = -5.0;

        bbpd_q <= (stuck >= 0) ? 1'(stuck)
                               : (fb_time < ref_time + flop_offset + (int'(bbpd_trim) - 32) * 0.0015);

        if (hold) begin
            period_held = vmid_period(band);
            period      = period_held;
        end else begin
            period_held = period_held - INTEGRAL * (error - pump_offset);
            if (period_held < 2.0 / (2.0 / vmid_period(band) + REACH_GHZ))
                period_held = 2.0 / (2.0 / vmid_period(band) + REACH_GHZ);
            if (period_held > 2.0 / (2.0 / vmid_period(band) - REACH_GHZ))
                period_held = 2.0 / (2.0 / vmid_period(band) - REACH_GHZ);
            period = period_held - PROPORTIONAL * (error - pump_offset);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int unsigned failures = 0;
    real         lock_time;
    real         done_time;
    int unsigned lock_drops;

    task automatic expect_true(string what, logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    // A search race must never be asked for while another race runs, because
    // the count that comes back would then be the other one's
    always @(posedge refck)
        if (dut.search_start && dut.race_busy)
            expect_true("search race started on a free counter", 1'b0);

    // A race of the search counts divider cycles of a fixed modulus, because the
    // divider would sample a fractional pattern at its own rate, not refck's
    logic search_racing = 1'b0;

    always @(posedge refck) begin
        if (search_racing && mc !== 1'b1)
            expect_true("modulus 16 during a search race", 1'b0);
        if (dut.search_start)
            search_racing <= 1'b1;
        else if (dut.race_done || dut.race_timeout)
            search_racing <= 1'b0;
    end

    task automatic write_register(logic [3:0] address, logic [15:0] value);
        @(negedge refck);
        reg_addr  = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge refck);
        reg_write = 1'b0;
    endtask

    task automatic read_register(logic [3:0] address, output logic [15:0] value);
        reg_addr = address;
        #1 value = reg_rdata;
    endtask

    // Reset, preset the registers, then release start
    task automatic begin_case(string name, logic [15:0] frac, logic [15:0] k_word, logic [15:0] control);
        $display("== %s", name);
        rst_n = 1'b0;
        #3 rst_n = 1'b1;
        write_register(4'd0, 16'd0);
        write_register(4'd1, frac);
        write_register(4'd3, k_word);
        write_register(4'd0, control);
        lock_time = -1.0;
        done_time = -1.0;
        lock_drops = 0;
    endtask

    // Runs until us microseconds after start, noting the first lock
    task automatic run_until(real us);
        real stop;
        stop = $realtime + us * 1000.0;
        while ($realtime < stop) begin
            @(posedge refck);
            if (lock && lock_time < 0.0)
                lock_time = $realtime;
            if (!lock && lock_time >= 0.0)
                lock_drops++;
            if (lms_done && done_time < 0.0)
                done_time = $realtime;
        end
    endtask

    // k in words against the period that the loop settled on
    task automatic expect_gain(real start_time, real tolerance);
        logic [15:0] k_word;
        real         ideal;
        read_register(4'd3, k_word);
        ideal = period / dtc_lsb * 64.0;
        $display("k %0d words, ideal %0.1f (%0.3f %%), band %0d, trim %0d, lock at %0.2f us, lms_done at %0.2f us",
                 k_word, ideal, 100.0 * (k_word - ideal) / ideal, band, bbpd_trim,
                 (lock_time - start_time) / 1000.0, (done_time - start_time) / 1000.0);
        expect_true("k within tolerance", (k_word - ideal) / ideal < tolerance && (ideal - k_word) / ideal < tolerance);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        real         start_time;
        logic [15:0] status;
        $timeformat(-6, 2, " us", 0);

        // Each case writes start last and times itself from there
        begin_case("15.625, k 30% low", 16'd40960, 16'd28672, 16'd5);
        start_time = $realtime;
        run_until(40.0);
        expect_true("band 15", band == 5'd15);
        expect_true("locked within 40 us", lock && lock_time > 0.0);
        run_until(160.0);
        expect_true("lms_done by 200 us", lms_done);
        expect_true("no failure", !lms_fail && !band_fail);
        expect_true("lock held", lock_drops == 0);
        expect_gain(start_time, 0.001);

        // Restart in lock, just after a lock window has started
        $display("== restart in lock");
        @(posedge dut.race_busy);
        write_register(4'd0, 16'd4);
        write_register(4'd0, 16'd5);
        lock_time = -1.0;
        run_until(40.0);
        expect_true("band 15 after restart", band == 5'd15);
        expect_true("locked again within 40 us", lock && lock_time > 0.0);

        begin_case("15.30, k 30% high", 16'd19661, 16'd54400, 16'd5);
        start_time = $realtime;
        run_until(40.0);
        expect_true("locked within 40 us", lock && lock_time > 0.0);
        run_until(160.0);
        expect_true("lms_done by 200 us", lms_done);
        expect_true("no failure", !lms_fail && !band_fail);
        expect_true("pump trim at its base below 15.625", pump_trim == 3'd6);
        expect_true("lock held", lock_drops == 0);
        expect_gain(start_time, 0.001);

        begin_case("15.97, k 30% low", 16'd63570, 16'd29000, 16'd5);
        start_time = $realtime;
        run_until(200.0);
        expect_true("lms_done by 200 us", lms_done);
        expect_true("no failure", !lms_fail && !band_fail);
        expect_true("lock held", lock_drops == 0);
        expect_true("pump trim at its base above 15.625", pump_trim == 3'd6);
        expect_gain(start_time, 0.001);

        // A written base reaches the pump on the next edge, at any ratio
        write_register(4'd4, 16'd2);
        @(posedge refck);
        #1 expect_true("pump trim follows a written base", pump_trim == 3'd2);
        write_register(4'd4, 16'd7);
        @(posedge refck);
        #1 expect_true("pump trim follows the top base", pump_trim == 3'd7);

        // Flop 35 ps late against fb, which takes the trim down to about 9
        pump_offset = -0.005;
        flop_offset = 0.030;
        begin_case("15.625, flop 35 ps late, k 30% high", 16'd40960, 16'd53248, 16'd5);
        start_time = $realtime;
        run_until(40.0);
        expect_true("locked within 40 us", lock && lock_time > 0.0);
        run_until(160.0);
        expect_true("lms_done by 200 us", lms_done);
        expect_true("no failure", !lms_fail && !band_fail);
        expect_true("trim near 9", bbpd_trim >= 6'd7 && bbpd_trim <= 6'd11);
        expect_gain(start_time, 0.001);

        // Flop 30 ps early, which takes the trim up to about 52
        pump_offset = 0.020;
        flop_offset = -0.010;
        begin_case("integer 16, flop 30 ps early", 16'd40960, 16'd40960, 16'd7);
        write_register(4'd7, 16'd300);
        start_time = $realtime;
        run_until(40.0);
        expect_true("locked within 40 us", lock && lock_time > 0.0);
        expect_true("mc held", mc == 1'b1);
        expect_true("code held", code == 10'd300);
        expect_true("no failure", !lms_fail && !band_fail && !lms_done);
        expect_true("trim near 52", bbpd_trim >= 6'd50 && bbpd_trim <= 6'd54);
        $display("trim %0d, lock at %0.2f us", bbpd_trim, (lock_time - start_time) / 1000.0);
        flop_offset = 0.010;

        stuck = 1;
        begin_case("flop stuck at 1", 16'd40960, 16'd40960, 16'd5);
        run_until(200.0);
        expect_true("lms_fail", lms_fail);
        stuck = 0;
        begin_case("flop stuck at 0", 16'd40960, 16'd40960, 16'd5);
        run_until(200.0);
        expect_true("lms_fail", lms_fail);
        stuck = -1;

        divider_stopped = 1'b1;
        begin_case("divider stopped", 16'd40960, 16'd40960, 16'd5);
        run_until(40.0);
        expect_true("band_fail", band_fail && hold);
        read_register(4'd6, status);
        expect_true("state band_fail", status[7:4] == 4'd8);
        divider_stopped = 1'b0;

        // The divider stops in the middle of a lock window, then start is
        // cleared and set again
        begin_case("divider stopped in lock, then restarted", 16'd40960, 16'd40960, 16'd5);
        run_until(40.0);
        expect_true("locked", lock);
        run_until(1.3);
        divider_stopped = 1'b1;
        run_until(10.0);
        expect_true("lock lost", !lock && !band_fail);
        write_register(4'd0, 16'd4);
        write_register(4'd0, 16'd5);
        run_until(40.0);
        expect_true("band_fail after restart", band_fail && hold);
        divider_stopped = 1'b0;

        // Band grid moved across one band step in 1 MHz steps. At 3.125 GHz a band
        // more than one race count (12.2 MHz) off fails. At 3.172 GHz, where the
        // modulus pattern is least regular, random race phases leave a band up to
        // about 16 MHz off on this grid, so the bound there is the oscillator's
        // reach of 17 MHz.
        for (int index = 0; index < 2; index++) begin
            logic [15:0] frac;
            real         target;
            real         bound;
            frac   = (index == 0) ? 16'd40960 : 16'd56361;
            bound  = (index == 0) ? 0.0125 : 0.017;
            target = 0.2 * (15.0 + frac / 65536.0);
            for (int shift = 0; shift < 19; shift++) begin
                real miss;
                band_shift = shift * 0.001;
                begin_case($sformatf("band grid moved by %0d MHz, target %0.3f GHz", shift, target),
                           frac, 16'd40960, 16'd5);
                run_until(25.0);
                miss = 2.0 / vmid_period(band) - target;
                $display("band %0d at %0.1f MHz from the target", band, 1000.0 * miss);
                expect_true($sformatf("band %0d at %0.1f MHz from the target", band, 1000.0 * miss),
                            !hold && miss < bound && miss > -bound);
            end
        end
        band_shift = 0.0;

        if (failures == 0) begin
            $display("PASS desqo_ctrl loop cases");
            $finish;
        end
        $fatal(1, "FAIL desqo_ctrl loop cases: %0d", failures);
    end

endmodule
