// ==============================================================================
// race_counter.sv  Divider cycles counted over a reference window
// ==============================================================================

`timescale 1ns / 1ps

module race_counter #(
    parameter int LENGTH      = 256,
    parameter int LONG_LENGTH = 512
) (
    input  logic       refck,
    input  logic       ref_rst_n,
    input  logic       divck,
    input  logic       div_rst_n,
    input  logic       start,
    input  logic       long_race,
    output logic       busy,
    output logic       done,
    output logic       timeout,
    output logic [9:0] count
);

    // The window opens and closes through one synchroniser, so its latency is
    // paid at both ends and cancels. The returned level is the handshake. Once
    // it has fallen, the divider count is frozen and can be read on refck.

    localparam int WAIT = 2 * LENGTH;

    typedef enum logic [1:0] {IDLE, CLEAR, RUN, DRAIN} state_t;

    state_t     state;
    logic       run;
    logic       answered;
    logic       long_run;
    logic [9:0] cycles;
    logic       ack;
    logic       run_div;
    logic       run_last;
    logic [9:0] div_count;

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------

    sync2 ack_sync (.clk(refck), .rst_n(ref_rst_n), .d(run_div), .q(ack));

    assign busy = (state != IDLE);

    always_ff @(posedge refck or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state    <= IDLE;
            run      <= 1'b0;
            answered <= 1'b0;
            long_run <= 1'b0;
            cycles   <= '0;
            done     <= 1'b0;
            timeout  <= 1'b0;
            count    <= '0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        if (ack)
                            state <= CLEAR;
                        else
                            state <= RUN;
                        run      <= !ack;
                        answered <= 1'b0;
                        long_run <= long_race;
                        cycles   <= '0;
                    end
                end

                // A divider that stopped during the last race still holds the
                // handshake, and must let go before the next one starts
                CLEAR: begin
                    if (!ack) begin
                        state  <= RUN;
                        run    <= 1'b1;
                        cycles <= '0;
                    end else if (cycles == 10'(WAIT - 1)) begin
                        state   <= IDLE;
                        timeout <= 1'b1;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                RUN: begin
                    if (ack)
                        answered <= 1'b1;
                    if (cycles == (long_run ? 10'(LONG_LENGTH - 1) : 10'(LENGTH - 1))) begin
                        state  <= DRAIN;
                        run    <= 1'b0;
                        cycles <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                DRAIN: begin
                    // A divider that never answered, or never let go, has stopped
                    if (ack)
                        answered <= 1'b1;
                    if (answered && !ack) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= div_count;
                    end else if (cycles == 10'(WAIT - 1)) begin
                        state   <= IDLE;
                        timeout <= 1'b1;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Divider side
    // ------------------------------------------------------------------------

    sync2 run_sync (.clk(divck), .rst_n(div_rst_n), .d(run), .q(run_div));

    always_ff @(posedge divck or negedge div_rst_n) begin
        if (!div_rst_n) begin
            run_last  <= 1'b0;
            div_count <= '0;
        end else begin
            run_last <= run_div;
            if (run_div && !run_last)
                div_count <= 10'd1;
            else if (run_div && div_count != 10'd1023)
                div_count <= div_count + 1'b1;
        end
    end

endmodule
