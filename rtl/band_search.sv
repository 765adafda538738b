// ==============================================================================
// band_search.sv  Successive approximation of the oscillator band
// ==============================================================================

`timescale 1ns / 1ps

module band_search #(
    parameter int SETTLE = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        begin_search,
    input  logic        step,
    input  logic        step_higher,
    input  logic [12:0] target,
    input  logic        race_busy,
    input  logic        race_done,
    input  logic        race_timeout,
    input  logic [9:0]  race_count,
    output logic        race_start,
    output logic        race_long,
    output logic [4:0]  band,
    output logic        finished,
    output logic        failed
);

    typedef enum logic [1:0] {IDLE, SETTLING, RACING} state_t;

    state_t      state;
    logic [2:0]  bit_index;
    logic        neighbour;
    logic [4:0]  first_band;
    logic [14:0] first_error;
    logic [4:0]  wait_count;

    logic        final_pair;
    logic [14:0] expected;
    logic [14:0] measured;
    logic [15:0] above;
    logic [14:0] below;
    logic        judged;
    logic        fast;
    logic [14:0] error;
    logic [4:0]  trial_bit;

    // ------------------------------------------------------------------------
    // Count against the target
    // ------------------------------------------------------------------------

    // The race runs at a modulus of 16, so target is 16 times the ratio, with
    // 4 fraction bits, for a race of 256 cycles. The last band and its
    // neighbour race for 512 cycles, because a count's quantum is 12.5 MHz at
    // 256 and would leave a band up to 24 MHz off. Counts carry 5 fraction bits,
    // as the two lengths once differed by half.
    assign final_pair = (bit_index == 3'd0);
    assign measured   = {race_count, 5'd0};

    // The difference is taken a cycle after the count arrives, in both
    // directions, which keeps one carry chain between flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= '0;
            above    <= '0;
            below    <= '0;
            judged   <= 1'b0;
        end else begin
            expected <= final_pair ? {target, 2'b00} : {1'b0, target, 1'b0};
            above    <= {1'b0, measured} - {1'b0, expected};
            below    <= expected - measured;
            judged   <= race_done && state == RACING;
        end
    end

    // A count at or above the expected one means the oscillator runs fast at
    // vmid, and a set band bit adds capacitance, so a fast band keeps its bit.
    assign fast      = !above[15];
    assign error     = fast ? above[14:0] : below;
    assign trial_bit = 5'b00001 << bit_index;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 3'd4;
            neighbour   <= 1'b0;
            band        <= 5'd16;
            first_band  <= '0;
            first_error <= '0;
            wait_count  <= '0;
            race_start  <= 1'b0;
            race_long   <= 1'b0;
            finished    <= 1'b0;
            failed      <= 1'b0;
        end else begin
            race_start <= 1'b0;
            race_long  <= 1'b0;

            if (begin_search) begin
                state      <= SETTLING;
                bit_index  <= 3'd4;
                neighbour  <= 1'b0;
                band       <= 5'd16;
                wait_count <= '0;
                finished   <= 1'b0;
                failed     <= 1'b0;
            end else begin
                case (state)
                    // A higher code adds capacitance and lowers the frequency
                    IDLE: begin
                        if (step && step_higher && band != 5'd31)
                            band <= band + 1'b1;
                        else if (step && !step_higher && band != 5'd0)
                            band <= band - 1'b1;
                    end

                    // Oscillator and divider settle after a band change. A lock
                    // window left running by a restart must end first, or its
                    // count would be taken for this band's.
                    SETTLING: begin
                        if (wait_count != 5'(SETTLE - 1)) begin
                            wait_count <= wait_count + 1'b1;
                        end else if (!race_busy) begin
                            state      <= RACING;
                            race_start <= 1'b1;
                            race_long  <= final_pair;
                        end
                    end

                    RACING: begin
                        wait_count <= '0;
                        if (race_timeout) begin
                            state  <= IDLE;
                            failed <= 1'b1;
                        end else if (judged && !neighbour) begin
                            // Bisection step
                            if (bit_index != 3'd0) begin
                                band      <= (fast ? band : band & ~trial_bit) | (trial_bit >> 1);
                                bit_index <= bit_index - 1'b1;
                                state     <= SETTLING;

                            // Last step, then the neighbour on the far side of the target
                            end else begin
                                first_band  <= band;
                                first_error <= error;
                                if (fast && band == 5'd31) begin
                                    state    <= IDLE;
                                    finished <= 1'b1;
                                end else begin
                                    band      <= fast ? band + 1'b1 : band - 1'b1;
                                    neighbour <= 1'b1;
                                    state     <= SETTLING;
                                end
                            end
                        end else if (judged) begin
                            // A tie keeps the lower code, the band above the target,
                            // so that the loop tunes down, where the oscillator has
                            // the longer reach at the slow corner.
                            if (error > first_error || (error == first_error && band > first_band))
                                band <= first_band;
                            state    <= IDLE;
                            finished <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
