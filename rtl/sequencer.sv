// ==============================================================================
// sequencer.sv  Start-up and calibration sequence
// ==============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int WAKE_CYCLES   = 64,
    parameter int SETTLE_CYCLES = 800,
    parameter int LMS_DEADLINE  = 20000,
    parameter int RETUNE_CYCLES = 32,
    parameter int RETRIES       = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       integer_mode,
    input  logic       frac_zero,
    input  logic       lms_enable,
    input  logic       lms_outside,
    input  logic       target_far,
    input  logic       band_override,
    input  logic       search_finished,
    input  logic       search_failed,
    input  logic       servo_settled,
    input  logic       servo_pinned,
    input  logic       phase_near,
    input  logic       slip,
    input  logic       slip_fast,
    input  logic       step_blocked,
    input  logic       lock,
    input  logic       lms_done,
    input  logic       lms_saturated,
    input  logic       lms_unbalanced,
    input  logic       lms_unconverged,
    output logic [3:0] state,
    output logic       hold,
    output logic       bias_en,
    output logic       begin_search,
    output logic       step_band,
    output logic       step_higher,
    output logic       servo_enable,
    output logic       servo_slow,
    output logic       lock_enable,
    output logic       lock_watch,
    output logic       calibrate,
    output logic       lms_run,
    output logic       lms_check,
    output logic       lms_fail,
    output logic       band_fail
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] WAKE      = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] SETTLE    = 4'd3;
    localparam logic [3:0] SERVO     = 4'd4;
    localparam logic [3:0] LOCK      = 4'd5;
    localparam logic [3:0] LMS       = 4'd6;
    localparam logic [3:0] TRACK     = 4'd7;
    localparam logic [3:0] BAND_FAIL = 4'd8;
    localparam logic [3:0] LMS_FAIL  = 4'd9;
    localparam logic [3:0] RETUNE    = 4'd10;

    logic [9:0]  wait_count;
    logic [14:0] elapsed;
    logic        deadline;
    logic        lms_wanted;
    logic        calibration_fault;
    logic [1:0]  retries;
    logic        give_up;
    logic        retarget;

    // A zero word leaves the residue at zero, with nothing for LMS to correlate
    assign lms_wanted        = lms_enable && !integer_mode && !frac_zero && !lms_outside;
    assign deadline          = (elapsed == 15'(LMS_DEADLINE));
    assign calibration_fault = lms_saturated || lms_unbalanced || lms_unconverged
                               || (lms_wanted && !lms_done && deadline);
    assign give_up           = step_blocked || retries == 2'(RETRIES);

    // A word written while the bias starts is taken by the search itself
    assign retarget          = target_far && state != IDLE && state != WAKE && !begin_search;

    // ------------------------------------------------------------------------
    // Transitions
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            wait_count   <= '0;
            elapsed      <= '0;
            begin_search <= 1'b0;
            step_band    <= 1'b0;
            step_higher  <= 1'b0;
            retries      <= '0;
            calibrate    <= 1'b0;
            lms_fail     <= 1'b0;
            band_fail    <= 1'b0;
        end else begin
            begin_search <= 1'b0;
            step_band    <= 1'b0;
            calibrate    <= 1'b0;

            // Time since start, for the LMS deadline
            if (state == IDLE || retarget)
                elapsed <= '0;
            else if (!deadline)
                elapsed <= elapsed + 1'b1;

            if (!start) begin
                state <= IDLE;

            // From idle, or for a new target out of the band's reach, with the bias on
            end else if (state == IDLE || retarget) begin
                state      <= WAKE;
                wait_count <= '0;
                calibrate  <= 1'b1;
                retries    <= '0;
                lms_fail   <= 1'b0;
                band_fail  <= 1'b0;

            // vtune railed in a settled loop: one band toward the rail, a few times.
            // A loop railed just short of the target fails the flop's run test
            // as well, so it never declares lock on the way.
            end else if (slip && lock_watch) begin
                if (give_up || state == LMS_FAIL) begin
                    state     <= BAND_FAIL;
                    band_fail <= 1'b1;
                end else begin
                    state       <= RETUNE;
                    wait_count  <= '0;
                    retries     <= retries + 1'b1;
                    step_band   <= 1'b1;
                    step_higher <= slip_fast;
                end
            end else begin
                case (state)
                    // Bias and oscillator start-up
                    WAKE: begin
                        if (wait_count == 10'(WAKE_CYCLES - 1)) begin
                            wait_count <= '0;
                            if (band_override) begin
                                state <= SETTLE;
                            end else begin
                                state        <= SEARCH;
                                begin_search <= 1'b1;
                            end
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_failed) begin
                            state     <= BAND_FAIL;
                            band_fail <= 1'b1;
                        end else if (search_finished && !begin_search) begin
                            state <= SETTLE;
                        end
                    end

                    // Loop closed, settling before the servo may move the threshold.
                    // A flop offset beyond the residue's swing holds one sign however
                    // well the loop has settled, and in integer mode the swing is
                    // noise alone, so the wait also ends on a timer.
                    SETTLE: begin
                        if (phase_near || wait_count == 10'(SETTLE_CYCLES - 1)) begin
                            state      <= SERVO;
                            wait_count <= '0;
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    SERVO: begin
                        if (servo_settled || servo_pinned)
                            state <= LOCK;
                    end

                    LOCK: begin
                        if (calibration_fault) begin
                            state    <= LMS_FAIL;
                            lms_fail <= 1'b1;
                        end else if (lock) begin
                            state <= (lms_wanted && !lms_done) ? LMS : TRACK;
                        end
                    end

                    LMS: begin
                        if (calibration_fault) begin
                            state    <= LMS_FAIL;
                            lms_fail <= 1'b1;
                        end else if (!lock) begin
                            state <= LOCK;
                        end else if (lms_done) begin
                            state <= TRACK;
                        end
                    end

                    TRACK: begin
                        if (lms_saturated || lms_unbalanced) begin
                            state    <= LMS_FAIL;
                            lms_fail <= 1'b1;
                        end else if (!lock) begin
                            state <= LOCK;
                        end
                    end

                    // vtune back to vmid in the new band before the loop closes
                    RETUNE: begin
                        if (wait_count == 10'(RETUNE_CYCLES - 1)) begin
                            state      <= SETTLE;
                            wait_count <= '0;
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    IDLE, BAND_FAIL, LMS_FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------

    // hold and bias_en leave through flops, because they reach the analog blocks
    // and a decode of the state could glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold    <= 1'b1;
            bias_en <= 1'b0;
        end else begin
            hold    <= (state == IDLE || state == WAKE || state == SEARCH || state == RETUNE || state == BAND_FAIL);
            bias_en <= (state != IDLE);
        end
    end

    // The servo stays fast through LMS, because the offset shows only once k has
    // converged and stops hiding it under residue-driven signs. The lock windows
    // run from the moment the loop closes.
    always_comb begin
        servo_enable = (state == SERVO || state == LOCK || state == LMS || state == TRACK
                        || state == LMS_FAIL);
        servo_slow   = (state == TRACK || state == LMS_FAIL);
        lock_enable  = servo_enable || state == SETTLE;
        lock_watch   = (state == SERVO || state == LOCK || state == LMS || state == TRACK || state == LMS_FAIL);
        lms_run      = lms_wanted && (state == LMS || state == TRACK);
        lms_check    = (state == LOCK || state == LMS || state == TRACK);
    end

endmodule
