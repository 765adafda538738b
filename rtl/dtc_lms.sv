// ==============================================================================
// dtc_lms.sv  Sign-sign LMS of the DTC gain
// ==============================================================================

`timescale 1ns / 1ps

module dtc_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        run,
    input  logic        check,
    input  logic        early,
    input  logic [7:0]  frac_high,
    input  logic [7:0]  residue,
    input  logic [2:0]  trim,
    output logic [15:0] k,
    output logic [1:0]  gear,
    output logic        done,
    output logic        unconverged,
    output logic        saturated,
    output logic        unbalanced
);

    // Sign chain. The divider edge closing a cycle is early by the residue times
    // the ckpre period, and the DTC delays it by k times the residue. A k that is
    // too small leaves fb early (early = 1) on large residues and late on small
    // ones, so k moves up when early agrees with the sign of the residue minus
    // its mean.
    //
    // The residue comes out of frac_accum with the code it produced. That code is
    // applied on one refck edge and its fb edge is judged on the next. The flop
    // retimes its decision on the falling edge between, and desqo_ctrl takes it
    // in on the rising edge after, so the decision arrives two edges after its
    // code. PAIR_DELAY stages line the two up.
    localparam int PAIR_DELAY = 2;

    localparam int BALANCE_WINDOW = 1024;

    // The gain is kept with two fraction bits below the K word, and the tracking
    // gear steps by a quarter word. At two words a step, the gain error's means
    // over 10 us spread over about 0.1% at 15.97.
    localparam int FINE_BITS = 2;
    localparam int GAIN_BITS = 16 + FINE_BITS;

    // Convergence probe. A count of updates says nothing about where k ended, so
    // before done the gain is held 1/128 above and then below its value, and over
    // each hold the signs must point back by a net 1/4 of the decisions. Signs
    // that carry no gain information pass one hold by chance about once in 10^8.
    localparam int PROBE_SHIFT   = 7;
    localparam int PROBE_UPDATES = 512;
    localparam logic signed [10:0] PROBE_NET = 11'sd128;

    localparam logic [1:0] LEARN = 2'd0;
    localparam logic [1:0] ABOVE = 2'd1;
    localparam logic [1:0] BELOW = 2'd2;
    localparam logic [1:0] SHOWN = 2'd3;

    logic [PAIR_DELAY-1:0] delayed;
    logic                  above;
    logic [4:0]            step_bin;
    logic                  step_small;
    logic [7:0]            lead_size;
    logic [7:0]            lead;
    logic                  advanced;
    logic                  raise;
    logic [GAIN_BITS-1:0]  gain;
    logic [GAIN_BITS-1:0]  step;
    logic [11:0]           last_update;
    logic [GAIN_BITS:0]    raised;
    logic [GAIN_BITS:0]    lowered;
    logic [11:0]           updates;
    logic [9:0]            decisions;
    logic [10:0]           ones;
    logic [10:0]           total;
    logic [1:0]            probe;
    logic [GAIN_BITS-1:0]  offset;
    logic [GAIN_BITS:0]    probed;
    logic [8:0]            probe_count;
    logic signed [10:0]    net;
    logic signed [10:0]    net_next;
    logic                  toward;

    // ------------------------------------------------------------------------
    // Residue paired with its decision
    // ------------------------------------------------------------------------

    // The accumulator wraps at 2^16, so a constant word visits the multiples of
    // 1/q for some power of two q >= 2, whose mean is 1/2 - 1/(2q). None sits on
    // the mean, and those at or above 1/2 are exactly those above it, so the
    // sign of the residue minus its mean is its top bit.
    //
    // Near an integer ratio the residue steps slowly, and its sawtooth repeats
    // near the loop's bandwidth, where the loop's error transfer (1 - H) leads
    // the error at the flop. The DTC's bow, even about mid range, then leaks into
    // an unshifted sign and pulls k. The residue is therefore advanced by the
    // phase of (1 - H) at the sawtooth's fundamental before its top bit is taken.
    // The table holds that phase in 2^-8 of a turn, by the pump trim in force and
    // the residue's step per cycle (frac, or 1 - frac above one half) in bins of
    // 2^-8. The pump current sets the loop's bandwidth, so the phase at one step
    // falls by about half from trim 7 to trim 0. desqo/leadtable.py writes the
    // table as the mean of the loop model over the three corner sets. Steps of
    // 1/8 and more take no lead, so a pattern of eight residues or fewer is
    // paired as before.
    assign step_bin   = frac_high[7] ? ~frac_high[4:0] : frac_high[4:0];
    assign step_small = frac_high[7] ? &frac_high[6:5] : ~|frac_high[6:5];

    always_comb begin
        case ({trim, step_bin})
            {3'd0, 5'd0}:  lead_size = 8'd64;
            {3'd0, 5'd1}:  lead_size = 8'd48;
            {3'd0, 5'd2}:  lead_size = 8'd32;
            {3'd0, 5'd3}:  lead_size = 8'd23;
            {3'd0, 5'd4}:  lead_size = 8'd18;
            {3'd0, 5'd5}:  lead_size = 8'd13;
            {3'd0, 5'd6}:  lead_size = 8'd11;
            {3'd0, 5'd7}:  lead_size = 8'd9;
            {3'd0, 5'd8}:  lead_size = 8'd7;
            {3'd0, 5'd9}:  lead_size = 8'd6;
            {3'd0, 5'd10}: lead_size = 8'd5;
            {3'd0, 5'd11}: lead_size = 8'd5;
            {3'd0, 5'd12}: lead_size = 8'd4;
            {3'd0, 5'd13}: lead_size = 8'd4;
            {3'd0, 5'd14}: lead_size = 8'd3;
            {3'd0, 5'd15}: lead_size = 8'd3;
            {3'd0, 5'd16}: lead_size = 8'd2;
            {3'd0, 5'd17}: lead_size = 8'd2;
            {3'd0, 5'd18}: lead_size = 8'd2;
            {3'd0, 5'd19}: lead_size = 8'd2;
            {3'd0, 5'd20}: lead_size = 8'd2;
            {3'd0, 5'd21}: lead_size = 8'd1;
            {3'd0, 5'd22}: lead_size = 8'd1;
            {3'd0, 5'd23}: lead_size = 8'd1;
            {3'd0, 5'd24}: lead_size = 8'd1;
            {3'd0, 5'd25}: lead_size = 8'd1;
            {3'd0, 5'd26}: lead_size = 8'd1;
            {3'd0, 5'd27}: lead_size = 8'd1;
            {3'd0, 5'd28}: lead_size = 8'd1;
            {3'd0, 5'd29}: lead_size = 8'd1;
            {3'd0, 5'd30}: lead_size = 8'd1;
            {3'd0, 5'd31}: lead_size = 8'd1;
            {3'd1, 5'd0}:  lead_size = 8'd64;
            {3'd1, 5'd1}:  lead_size = 8'd52;
            {3'd1, 5'd2}:  lead_size = 8'd36;
            {3'd1, 5'd3}:  lead_size = 8'd26;
            {3'd1, 5'd4}:  lead_size = 8'd20;
            {3'd1, 5'd5}:  lead_size = 8'd15;
            {3'd1, 5'd6}:  lead_size = 8'd13;
            {3'd1, 5'd7}:  lead_size = 8'd10;
            {3'd1, 5'd8}:  lead_size = 8'd9;
            {3'd1, 5'd9}:  lead_size = 8'd7;
            {3'd1, 5'd10}: lead_size = 8'd6;
            {3'd1, 5'd11}: lead_size = 8'd5;
            {3'd1, 5'd12}: lead_size = 8'd5;
            {3'd1, 5'd13}: lead_size = 8'd4;
            {3'd1, 5'd14}: lead_size = 8'd4;
            {3'd1, 5'd15}: lead_size = 8'd3;
            {3'd1, 5'd16}: lead_size = 8'd3;
            {3'd1, 5'd17}: lead_size = 8'd2;
            {3'd1, 5'd18}: lead_size = 8'd2;
            {3'd1, 5'd19}: lead_size = 8'd2;
            {3'd1, 5'd20}: lead_size = 8'd2;
            {3'd1, 5'd21}: lead_size = 8'd2;
            {3'd1, 5'd22}: lead_size = 8'd1;
            {3'd1, 5'd23}: lead_size = 8'd1;
            {3'd1, 5'd24}: lead_size = 8'd1;
            {3'd1, 5'd25}: lead_size = 8'd1;
            {3'd1, 5'd26}: lead_size = 8'd1;
            {3'd1, 5'd27}: lead_size = 8'd1;
            {3'd1, 5'd28}: lead_size = 8'd1;
            {3'd1, 5'd29}: lead_size = 8'd1;
            {3'd1, 5'd30}: lead_size = 8'd1;
            {3'd1, 5'd31}: lead_size = 8'd1;
            {3'd2, 5'd0}:  lead_size = 8'd64;
            {3'd2, 5'd1}:  lead_size = 8'd55;
            {3'd2, 5'd2}:  lead_size = 8'd39;
            {3'd2, 5'd3}:  lead_size = 8'd29;
            {3'd2, 5'd4}:  lead_size = 8'd23;
            {3'd2, 5'd5}:  lead_size = 8'd17;
            {3'd2, 5'd6}:  lead_size = 8'd14;
            {3'd2, 5'd7}:  lead_size = 8'd12;
            {3'd2, 5'd8}:  lead_size = 8'd10;
            {3'd2, 5'd9}:  lead_size = 8'd9;
            {3'd2, 5'd10}: lead_size = 8'd7;
            {3'd2, 5'd11}: lead_size = 8'd6;
            {3'd2, 5'd12}: lead_size = 8'd5;
            {3'd2, 5'd13}: lead_size = 8'd5;
            {3'd2, 5'd14}: lead_size = 8'd4;
            {3'd2, 5'd15}: lead_size = 8'd4;
            {3'd2, 5'd16}: lead_size = 8'd3;
            {3'd2, 5'd17}: lead_size = 8'd3;
            {3'd2, 5'd18}: lead_size = 8'd2;
            {3'd2, 5'd19}: lead_size = 8'd2;
            {3'd2, 5'd20}: lead_size = 8'd2;
            {3'd2, 5'd21}: lead_size = 8'd2;
            {3'd2, 5'd22}: lead_size = 8'd2;
            {3'd2, 5'd23}: lead_size = 8'd1;
            {3'd2, 5'd24}: lead_size = 8'd1;
            {3'd2, 5'd25}: lead_size = 8'd1;
            {3'd2, 5'd26}: lead_size = 8'd1;
            {3'd2, 5'd27}: lead_size = 8'd1;
            {3'd2, 5'd28}: lead_size = 8'd1;
            {3'd2, 5'd29}: lead_size = 8'd1;
            {3'd2, 5'd30}: lead_size = 8'd1;
            {3'd2, 5'd31}: lead_size = 8'd1;
            {3'd3, 5'd0}:  lead_size = 8'd64;
            {3'd3, 5'd1}:  lead_size = 8'd58;
            {3'd3, 5'd2}:  lead_size = 8'd42;
            {3'd3, 5'd3}:  lead_size = 8'd32;
            {3'd3, 5'd4}:  lead_size = 8'd26;
            {3'd3, 5'd5}:  lead_size = 8'd20;
            {3'd3, 5'd6}:  lead_size = 8'd16;
            {3'd3, 5'd7}:  lead_size = 8'd13;
            {3'd3, 5'd8}:  lead_size = 8'd11;
            {3'd3, 5'd9}:  lead_size = 8'd10;
            {3'd3, 5'd10}: lead_size = 8'd8;
            {3'd3, 5'd11}: lead_size = 8'd7;
            {3'd3, 5'd12}: lead_size = 8'd6;
            {3'd3, 5'd13}: lead_size = 8'd5;
            {3'd3, 5'd14}: lead_size = 8'd5;
            {3'd3, 5'd15}: lead_size = 8'd4;
            {3'd3, 5'd16}: lead_size = 8'd4;
            {3'd3, 5'd17}: lead_size = 8'd3;
            {3'd3, 5'd18}: lead_size = 8'd3;
            {3'd3, 5'd19}: lead_size = 8'd2;
            {3'd3, 5'd20}: lead_size = 8'd2;
            {3'd3, 5'd21}: lead_size = 8'd2;
            {3'd3, 5'd22}: lead_size = 8'd2;
            {3'd3, 5'd23}: lead_size = 8'd2;
            {3'd3, 5'd24}: lead_size = 8'd1;
            {3'd3, 5'd25}: lead_size = 8'd1;
            {3'd3, 5'd26}: lead_size = 8'd1;
            {3'd3, 5'd27}: lead_size = 8'd1;
            {3'd3, 5'd28}: lead_size = 8'd1;
            {3'd3, 5'd29}: lead_size = 8'd1;
            {3'd3, 5'd30}: lead_size = 8'd1;
            {3'd3, 5'd31}: lead_size = 8'd1;
            {3'd4, 5'd0}:  lead_size = 8'd64;
            {3'd4, 5'd1}:  lead_size = 8'd60;
            {3'd4, 5'd2}:  lead_size = 8'd45;
            {3'd4, 5'd3}:  lead_size = 8'd35;
            {3'd4, 5'd4}:  lead_size = 8'd28;
            {3'd4, 5'd5}:  lead_size = 8'd22;
            {3'd4, 5'd6}:  lead_size = 8'd18;
            {3'd4, 5'd7}:  lead_size = 8'd15;
            {3'd4, 5'd8}:  lead_size = 8'd13;
            {3'd4, 5'd9}:  lead_size = 8'd11;
            {3'd4, 5'd10}: lead_size = 8'd9;
            {3'd4, 5'd11}: lead_size = 8'd8;
            {3'd4, 5'd12}: lead_size = 8'd7;
            {3'd4, 5'd13}: lead_size = 8'd6;
            {3'd4, 5'd14}: lead_size = 8'd5;
            {3'd4, 5'd15}: lead_size = 8'd5;
            {3'd4, 5'd16}: lead_size = 8'd4;
            {3'd4, 5'd17}: lead_size = 8'd4;
            {3'd4, 5'd18}: lead_size = 8'd3;
            {3'd4, 5'd19}: lead_size = 8'd3;
            {3'd4, 5'd20}: lead_size = 8'd2;
            {3'd4, 5'd21}: lead_size = 8'd2;
            {3'd4, 5'd22}: lead_size = 8'd2;
            {3'd4, 5'd23}: lead_size = 8'd2;
            {3'd4, 5'd24}: lead_size = 8'd2;
            {3'd4, 5'd25}: lead_size = 8'd1;
            {3'd4, 5'd26}: lead_size = 8'd1;
            {3'd4, 5'd27}: lead_size = 8'd1;
            {3'd4, 5'd28}: lead_size = 8'd1;
            {3'd4, 5'd29}: lead_size = 8'd1;
            {3'd4, 5'd30}: lead_size = 8'd1;
            {3'd4, 5'd31}: lead_size = 8'd1;
            {3'd5, 5'd0}:  lead_size = 8'd64;
            {3'd5, 5'd1}:  lead_size = 8'd61;
            {3'd5, 5'd2}:  lead_size = 8'd47;
            {3'd5, 5'd3}:  lead_size = 8'd38;
            {3'd5, 5'd4}:  lead_size = 8'd31;
            {3'd5, 5'd5}:  lead_size = 8'd24;
            {3'd5, 5'd6}:  lead_size = 8'd20;
            {3'd5, 5'd7}:  lead_size = 8'd16;
            {3'd5, 5'd8}:  lead_size = 8'd14;
            {3'd5, 5'd9}:  lead_size = 8'd12;
            {3'd5, 5'd10}: lead_size = 8'd10;
            {3'd5, 5'd11}: lead_size = 8'd9;
            {3'd5, 5'd12}: lead_size = 8'd8;
            {3'd5, 5'd13}: lead_size = 8'd7;
            {3'd5, 5'd14}: lead_size = 8'd6;
            {3'd5, 5'd15}: lead_size = 8'd5;
            {3'd5, 5'd16}: lead_size = 8'd4;
            {3'd5, 5'd17}: lead_size = 8'd4;
            {3'd5, 5'd18}: lead_size = 8'd3;
            {3'd5, 5'd19}: lead_size = 8'd3;
            {3'd5, 5'd20}: lead_size = 8'd3;
            {3'd5, 5'd21}: lead_size = 8'd2;
            {3'd5, 5'd22}: lead_size = 8'd2;
            {3'd5, 5'd23}: lead_size = 8'd2;
            {3'd5, 5'd24}: lead_size = 8'd2;
            {3'd5, 5'd25}: lead_size = 8'd2;
            {3'd5, 5'd26}: lead_size = 8'd1;
            {3'd5, 5'd27}: lead_size = 8'd1;
            {3'd5, 5'd28}: lead_size = 8'd1;
            {3'd5, 5'd29}: lead_size = 8'd1;
            {3'd5, 5'd30}: lead_size = 8'd1;
            {3'd5, 5'd31}: lead_size = 8'd1;
            {3'd6, 5'd0}:  lead_size = 8'd64;
            {3'd6, 5'd1}:  lead_size = 8'd63;
            {3'd6, 5'd2}:  lead_size = 8'd49;
            {3'd6, 5'd3}:  lead_size = 8'd40;
            {3'd6, 5'd4}:  lead_size = 8'd33;
            {3'd6, 5'd5}:  lead_size = 8'd26;
            {3'd6, 5'd6}:  lead_size = 8'd21;
            {3'd6, 5'd7}:  lead_size = 8'd18;
            {3'd6, 5'd8}:  lead_size = 8'd15;
            {3'd6, 5'd9}:  lead_size = 8'd13;
            {3'd6, 5'd10}: lead_size = 8'd11;
            {3'd6, 5'd11}: lead_size = 8'd10;
            {3'd6, 5'd12}: lead_size = 8'd8;
            {3'd6, 5'd13}: lead_size = 8'd7;
            {3'd6, 5'd14}: lead_size = 8'd6;
            {3'd6, 5'd15}: lead_size = 8'd5;
            {3'd6, 5'd16}: lead_size = 8'd5;
            {3'd6, 5'd17}: lead_size = 8'd4;
            {3'd6, 5'd18}: lead_size = 8'd4;
            {3'd6, 5'd19}: lead_size = 8'd3;
            {3'd6, 5'd20}: lead_size = 8'd3;
            {3'd6, 5'd21}: lead_size = 8'd3;
            {3'd6, 5'd22}: lead_size = 8'd2;
            {3'd6, 5'd23}: lead_size = 8'd2;
            {3'd6, 5'd24}: lead_size = 8'd2;
            {3'd6, 5'd25}: lead_size = 8'd2;
            {3'd6, 5'd26}: lead_size = 8'd2;
            {3'd6, 5'd27}: lead_size = 8'd1;
            {3'd6, 5'd28}: lead_size = 8'd1;
            {3'd6, 5'd29}: lead_size = 8'd1;
            {3'd6, 5'd30}: lead_size = 8'd1;
            {3'd6, 5'd31}: lead_size = 8'd1;
            {3'd7, 5'd0}:  lead_size = 8'd64;
            {3'd7, 5'd1}:  lead_size = 8'd64;
            {3'd7, 5'd2}:  lead_size = 8'd51;
            {3'd7, 5'd3}:  lead_size = 8'd42;
            {3'd7, 5'd4}:  lead_size = 8'd35;
            {3'd7, 5'd5}:  lead_size = 8'd28;
            {3'd7, 5'd6}:  lead_size = 8'd23;
            {3'd7, 5'd7}:  lead_size = 8'd20;
            {3'd7, 5'd8}:  lead_size = 8'd17;
            {3'd7, 5'd9}:  lead_size = 8'd14;
            {3'd7, 5'd10}: lead_size = 8'd12;
            {3'd7, 5'd11}: lead_size = 8'd10;
            {3'd7, 5'd12}: lead_size = 8'd9;
            {3'd7, 5'd13}: lead_size = 8'd8;
            {3'd7, 5'd14}: lead_size = 8'd7;
            {3'd7, 5'd15}: lead_size = 8'd6;
            {3'd7, 5'd16}: lead_size = 8'd5;
            {3'd7, 5'd17}: lead_size = 8'd5;
            {3'd7, 5'd18}: lead_size = 8'd4;
            {3'd7, 5'd19}: lead_size = 8'd4;
            {3'd7, 5'd20}: lead_size = 8'd3;
            {3'd7, 5'd21}: lead_size = 8'd3;
            {3'd7, 5'd22}: lead_size = 8'd3;
            {3'd7, 5'd23}: lead_size = 8'd2;
            {3'd7, 5'd24}: lead_size = 8'd2;
            {3'd7, 5'd25}: lead_size = 8'd2;
            {3'd7, 5'd26}: lead_size = 8'd2;
            {3'd7, 5'd27}: lead_size = 8'd2;
            {3'd7, 5'd28}: lead_size = 8'd1;
            {3'd7, 5'd29}: lead_size = 8'd1;
            {3'd7, 5'd30}: lead_size = 8'd1;
            default:       lead_size = 8'd1;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lead <= '0;
        else if (!step_small)
            lead <= '0;
        else
            lead <= frac_high[7] ? 8'd0 - lead_size : lead_size;
    end

    assign advanced = ((residue + lead) & 8'h80) != 8'h00;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            delayed <= '0;
        else
            delayed <= PAIR_DELAY'({delayed, advanced});
    end

    assign above = delayed[PAIR_DELAY - 1];

    // ------------------------------------------------------------------------
    // Gain update
    // ------------------------------------------------------------------------

    // Gear steps in quarter k words (1/256 LSB), and the last update of each gear
    always_comb begin
        case (gear)
            2'd0:    begin step = GAIN_BITS'(1024); last_update = 12'd1023; end
            2'd1:    begin step = GAIN_BITS'(128);  last_update = 12'd2047; end
            2'd2:    begin step = GAIN_BITS'(32);   last_update = 12'd2047; end
            default: begin step = GAIN_BITS'(1);    last_update = 12'd4095; end
        endcase
    end

    // Probe offsets
    assign offset  = gain >> PROBE_SHIFT;
    assign probed  = (probe == ABOVE) ? {1'b0, gain} + {1'b0, offset}
                   : (probe == BELOW) ? {1'b0, gain} - {1'b0, offset}
                   : {1'b0, gain};
    assign k        = probed[GAIN_BITS] ? (probe == ABOVE ? '1 : '0) : probed[GAIN_BITS-1:FINE_BITS];
    assign raise    = (early == above);
    assign raised   = {1'b0, gain} + {1'b0, step};
    assign lowered  = {1'b0, gain} - {1'b0, step};
    assign toward   = (probe == ABOVE) ? !raise : raise;
    assign net_next = toward ? net + 11'sd1 : net - 11'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain        <= {16'd40960, FINE_BITS'(0)};
            gear        <= '0;
            updates     <= '0;
            done        <= 1'b0;
            unconverged <= 1'b0;
            saturated   <= 1'b0;
            probe       <= LEARN;
            probe_count <= '0;
            net         <= '0;
        end else if (load) begin
            gain <= {load_value, FINE_BITS'(0)};
        end else if (restart) begin
            gear        <= '0;
            updates     <= '0;
            done        <= 1'b0;
            unconverged <= 1'b0;
            saturated   <= 1'b0;
            probe       <= LEARN;
            probe_count <= '0;
            net         <= '0;
        end else if (run && !saturated && !unconverged) begin
            if (probe == ABOVE || probe == BELOW) begin
                // Held gain, signs counted
                probe_count <= probe_count + 1'b1;
                net         <= net_next;
                if (probe_count == 9'(PROBE_UPDATES - 1)) begin
                    probe_count <= '0;
                    net         <= '0;
                    if (net_next < PROBE_NET) begin
                        unconverged <= 1'b1;
                    end else if (probe == ABOVE) begin
                        probe <= BELOW;
                    end else begin
                        probe <= SHOWN;
                        done  <= 1'b1;
                    end
                end
            end else begin
                // Saturation stops the updates and is reported
                if (raise && raised[GAIN_BITS]) begin
                    gain      <= '1;
                    saturated <= 1'b1;
                end else if (!raise && lowered[GAIN_BITS]) begin
                    gain      <= '0;
                    saturated <= 1'b1;
                end else begin
                    gain <= raise ? raised[GAIN_BITS-1:0] : lowered[GAIN_BITS-1:0];
                end

                // Gears by update count, then the probe, then tracking in the last gear
                if (updates != last_update) begin
                    updates <= updates + 1'b1;
                end else if (gear != 2'd3) begin
                    updates <= '0;
                    gear    <= gear + 1'b1;
                end else if (probe == LEARN) begin
                    probe <= ABOVE;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sign balance
    // ------------------------------------------------------------------------

    // A flop stuck at either level leaves k untouched, so the balance of its
    // signs is watched once the servo has finished.
    assign total = ones + 11'(early);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions  <= '0;
            ones       <= '0;
            unbalanced <= 1'b0;
        end else if (restart || !check) begin
            decisions  <= '0;
            ones       <= '0;
            unbalanced <= restart ? 1'b0 : unbalanced;
        end else if (decisions != 10'(BALANCE_WINDOW - 1)) begin
            decisions <= decisions + 1'b1;
            ones      <= total;
        end else begin
            decisions <= '0;
            ones      <= '0;
            if (total < 11'(BALANCE_WINDOW / 4) || total > 11'(3 * BALANCE_WINDOW / 4))
                unbalanced <= 1'b1;
        end
    end

endmodule
