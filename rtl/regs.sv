// ==============================================================================
// regs.sv  Control and status registers
// ==============================================================================

`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        start,
    output logic        integer_mode,
    output logic        lms_enable,
    output logic        band_override,
    output logic [15:0] frac,
    output logic [4:0]  band_start,
    output logic [2:0]  pump_base,
    output logic [9:0]  hold_code,
    output logic        k_write,
    output logic        trim_write,
    input  logic [15:0] k_live,
    input  logic [5:0]  trim_live,
    input  logic [11:0] status
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] CONTROL   = 4'd0;
    localparam logic [3:0] FRAC      = 4'd1;
    localparam logic [3:0] BAND      = 4'd2;
    localparam logic [3:0] GAIN      = 4'd3;
    localparam logic [3:0] PUMP      = 4'd4;
    localparam logic [3:0] TRIM      = 4'd5;
    localparam logic [3:0] STATUS    = 4'd6;
    localparam logic [3:0] HOLD_CODE = 4'd7;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    // k and the flop trim live in dtc_lms and offset_servo, which load them from
    // wdata on the write strobes below.
    assign k_write    = write && address == GAIN;
    assign trim_write = write && address == TRIM;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start         <= 1'b1;
            integer_mode  <= 1'b0;
            lms_enable    <= 1'b1;
            band_override <= 1'b0;
            frac          <= 16'd40960;
            band_start    <= 5'd16;
            pump_base     <= 3'd6;
            hold_code     <= 10'd512;
        end else if (write) begin
            case (address)
                CONTROL: begin
                    start         <= wdata[0];
                    integer_mode  <= wdata[1];
                    lms_enable    <= wdata[2];
                    band_override <= wdata[3];
                end
                FRAC:      frac       <= wdata;
                BAND:      band_start <= wdata[4:0];
                PUMP:      pump_base  <= wdata[2:0];
                HOLD_CODE: hold_code  <= wdata[9:0];
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb begin
        case (address)
            CONTROL:   rdata = {12'd0, band_override, lms_enable, integer_mode, start};
            FRAC:      rdata = frac;
            BAND:      rdata = {11'd0, band_start};
            GAIN:      rdata = k_live;
            PUMP:      rdata = {13'd0, pump_base};
            TRIM:      rdata = {10'd0, trim_live};
            STATUS:    rdata = {4'd0, status};
            HOLD_CODE: rdata = {6'd0, hold_code};
            default:   rdata = '0;
        endcase
    end

endmodule
