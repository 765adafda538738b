// ==============================================================================
// desqo_ctrl.sv  DESQO control logic top level
// ==============================================================================

`timescale 1ns / 1ps

module desqo_ctrl (
    input  logic        refck,
    input  logic        rst_n,
    input  logic        divck,
    input  logic        bbpd_q,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [2:0]  pump_trim,
    output logic [5:0]  bbpd_trim,
    output logic        hold,
    output logic        bias_en,
    output logic        mc,
    output logic [9:0]  code,
    output logic        lock,
    output logic        lms_done,
    output logic        lms_fail,
    output logic        band_fail
);

    logic        ref_rst_n;
    logic        div_rst_n;

    logic        start;
    logic        integer_mode;
    logic        lms_enable;
    logic        band_override;
    logic [15:0] frac;
    logic [4:0]  band_start;
    logic [2:0]  pump_base;
    logic [9:0]  hold_code;
    logic        k_write;
    logic        trim_write;
    logic [3:0]  state;

    logic [15:0] k;
    logic [7:0]  residue;
    logic [1:0]  gear;
    logic        lms_saturated;
    logic        lms_unbalanced;
    logic        lms_unconverged;
    logic        lms_shown;
    logic        lms_outside;
    logic        target_far;
    logic [12:0] search_target;
    logic [12:0] target_moved;

    logic        early;
    logic        servo_settled;
    logic        servo_pinned;
    logic        phase_near;

    logic        race_start;
    logic        race_busy;
    logic        race_done;
    logic        race_timeout;
    logic [9:0]  race_count;
    logic        search_start;
    logic        search_long;
    logic        lock_start;
    logic [12:0] race_target;
    logic [4:0]  search_band;
    logic        search_finished;
    logic        search_failed;
    logic        slip;
    logic        slip_fast;
    logic        step_blocked;
    logic        step_band;
    logic        step_higher;
    logic        lock_watch;

    logic        begin_search;
    logic        servo_enable;
    logic        servo_slow;
    logic        lock_enable;
    logic        calibrate;
    logic        lms_run;
    logic        lms_check;

    // ------------------------------------------------------------------------
    // Resets, asserted at once and released on each clock
    // ------------------------------------------------------------------------

    sync2 ref_reset (.clk(refck), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    sync2 div_reset (.clk(divck), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    regs registers (
        .clk           (refck),
        .rst_n         (ref_rst_n),
        .write         (reg_write),
        .address       (reg_addr),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .start         (start),
        .integer_mode  (integer_mode),
        .lms_enable    (lms_enable),
        .band_override (band_override),
        .frac          (frac),
        .band_start    (band_start),
        .pump_base     (pump_base),
        .hold_code     (hold_code),
        .k_write       (k_write),
        .trim_write    (trim_write),
        .k_live        (k),
        .trim_live     (bbpd_trim),
        .status        ({lms_unconverged, lms_outside, gear, state, band_fail, lms_fail, lms_done, lock})
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    sequencer control (
        .clk             (refck),
        .rst_n           (ref_rst_n),
        .start           (start),
        .integer_mode    (integer_mode),
        .frac_zero       (frac == '0),
        .lms_enable      (lms_enable),
        .lms_outside     (lms_outside),
        .target_far      (target_far),
        .band_override   (band_override),
        .search_finished (search_finished),
        .search_failed   (search_failed),
        .servo_settled   (servo_settled),
        .servo_pinned    (servo_pinned),
        .phase_near      (phase_near),
        .slip            (slip),
        .slip_fast       (slip_fast),
        .step_blocked    (step_blocked),
        .lock            (lock),
        .lms_done        (lms_done),
        .lms_saturated   (lms_saturated),
        .lms_unbalanced  (lms_unbalanced),
        .lms_unconverged (lms_unconverged),
        .state           (state),
        .hold            (hold),
        .bias_en         (bias_en),
        .begin_search    (begin_search),
        .step_band       (step_band),
        .step_higher     (step_higher),
        .servo_enable    (servo_enable),
        .servo_slow      (servo_slow),
        .lock_enable     (lock_enable),
        .lock_watch      (lock_watch),
        .calibrate       (calibrate),
        .lms_run         (lms_run),
        .lms_check       (lms_check),
        .lms_fail        (lms_fail),
        .band_fail       (band_fail)
    );

    // ------------------------------------------------------------------------
    // Divider race, shared by band search and lock detection
    // ------------------------------------------------------------------------

    assign race_start = search_start | lock_start;

    race_counter race (
        .refck     (refck),
        .ref_rst_n (ref_rst_n),
        .divck     (divck),
        .div_rst_n (div_rst_n),
        .start     (race_start),
        .long_race (search_long),
        .busy      (race_busy),
        .done      (race_done),
        .timeout   (race_timeout),
        .count     (race_count)
    );

    // The modulus stays at 16 while vtune is held, so a search race expects 16
    // times the ratio, here with 4 fraction bits. A fractional modulus would be
    // sampled by the divider at its own rate, not the reference's, and bias the
    // count by up to two.
    assign race_target = integer_mode ? 13'd4096 : 13'd3840 + 13'(frac[15:8]);

    // A write that moves the target by more than 10/256 of a ratio (7.8 MHz at the
    // oscillator) starts the search again, because the band kept may not reach it.
    // The search leaves at least 8 MHz of tuning on either side of a lock point.
    always_ff @(posedge refck or negedge ref_rst_n) begin
        if (!ref_rst_n)
            search_target <= '0;
        else if (calibrate || begin_search)
            search_target <= race_target;
    end

    assign target_moved = (race_target > search_target) ? race_target - search_target : search_target - race_target;
    assign target_far   = target_moved > 13'd10;

    band_search search (
        .clk          (refck),
        .rst_n        (ref_rst_n),
        .begin_search (begin_search),
        .step         (step_band),
        .step_higher  (step_higher),
        .target       (race_target),
        .race_busy    (race_busy),
        .race_done    (race_done),
        .race_timeout (race_timeout),
        .race_count   (race_count),
        .race_start   (search_start),
        .race_long    (search_long),
        .band         (search_band),
        .finished     (search_finished),
        .failed       (search_failed)
    );

    lock_detect lock_detector (
        .clk          (refck),
        .rst_n        (ref_rst_n),
        .enable       (lock_enable),
        .watch        (lock_watch),
        .settled      (servo_settled),
        .early        (early),
        .served       (!integer_mode && !lms_outside),
        .trim         (bbpd_trim),
        .race_busy    (race_busy),
        .race_done    (race_done),
        .race_timeout (race_timeout),
        .race_count   (race_count),
        .race_start   (lock_start),
        .near         (phase_near),
        .lock         (lock),
        .slip         (slip),
        .slip_fast    (slip_fast)
    );

    // A band register of the user's, or the end of the bank, cannot step
    assign step_blocked = band_override || (slip_fast ? search_band == 5'd31 : search_band == 5'd0);

    // ------------------------------------------------------------------------
    // Accumulator, DTC gain and flop trim
    // ------------------------------------------------------------------------

    // bbpd_q changes on the falling edge, so it is taken into a flop first to
    // give the servo and LMS a whole cycle.
    always_ff @(posedge refck or negedge ref_rst_n) begin
        if (!ref_rst_n)
            early <= 1'b0;
        else
            early <= bbpd_q;
    end

    // While vtune is held the accumulator runs in integer mode, so the search
    // races at a modulus of 16 and every ratio starts from a zero residue, with
    // the codes that LMS and the spur model expect, when the loop closes.
    frac_accum accumulator (
        .clk          (refck),
        .rst_n        (ref_rst_n),
        .frac         (frac),
        .k            (k),
        .integer_mode (integer_mode | hold),
        .hold_code    (hold_code),
        .mc           (mc),
        .code         (code),
        .residue      (residue)
    );

    // LMS serves words whose residue steps by 7/256 to 249/256 a cycle. Nearer an
    // integer the residue's sawtooth falls inside the loop's bandwidth, the loop
    // tracks it and the flop sees too little of it, so k is kept as it is and the
    // status says so.
    assign lms_outside = !integer_mode && (frac[15:8] < 8'd7 || frac[15:8] > 8'd248);
    assign lms_done    = lms_shown && !lms_outside;

    dtc_lms lms (
        .clk        (refck),
        .rst_n      (ref_rst_n),
        .restart    (calibrate),
        .load       (k_write),
        .load_value (reg_wdata),
        .run        (lms_run),
        .check      (lms_check),
        .early      (early),
        .frac_high  (frac[15:8]),
        .residue    (residue),
        .trim       (pump_trim),
        .k          (k),
        .gear       (gear),
        .done        (lms_shown),
        .unconverged (lms_unconverged),
        .saturated  (lms_saturated),
        .unbalanced (lms_unbalanced)
    );

    offset_servo servo (
        .clk        (refck),
        .rst_n      (ref_rst_n),
        .enable     (servo_enable),
        .slow       (servo_slow),
        .early      (early),
        .load       (trim_write | calibrate),
        .load_value (trim_write ? reg_wdata[5:0] : bbpd_trim),
        .trim       (bbpd_trim),
        .settled    (servo_settled),
        .pinned     (servo_pinned)
    );

    // ------------------------------------------------------------------------
    // Band and pump trim outputs
    // ------------------------------------------------------------------------

    // One pump trim serves every ratio. Kvco at the lock point moves more with
    // the lock vtune inside a band than with the ratio, so a step in the trim at
    // some ratio would only widen the loop's spread.
    always_ff @(posedge refck or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band      <= 5'd16;
            pump_trim <= 3'd6;
        end else begin
            band      <= band_override ? band_start : search_band;
            pump_trim <= pump_base;
        end
    end

endmodule
