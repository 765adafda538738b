// ==============================================================================
// logic_top.sv  desqo_ctrl between the loop model's clocks
// ==============================================================================

`timescale 1ps / 1ps

module logic_top;

    localparam int HALF_PERIOD = 5000;
    localparam int DIVCK_HIGH  = 4000;

    logic        refck     = 1'b0;
    logic        rst_n     = 1'b1;
    logic        divck     = 1'b0;
    logic        bbpd_q    = 1'b0;
    logic        reg_write;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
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

    // ------------------------------------------------------------------------
    // Written by the bench once a reference cycle
    // ------------------------------------------------------------------------

    // plan: {stamp, q, edge count[1:0], first edge[31:0], second edge[31:0]}, edges in ps from the write
    logic [67:0] plan = '0;
    // bus: {reg_write, reg_addr, reg_wdata}
    logic [20:0] bus  = {1'b0, 4'd3, 16'd0};

    assign {reg_write, reg_addr, reg_wdata} = bus;

    // ------------------------------------------------------------------------
    // Read by the bench
    // ------------------------------------------------------------------------

    // The status bits of a word that LMS does not serve and of a failed probe are read
    // inside the logic, so the bench needs no register read cycle for them.
    wire [48:0] observed = {dut.lms_unconverged, dut.lms_outside, reg_rdata, lock, lms_done, lms_fail,
                            band_fail, bias_en, hold, mc, band, pump_trim, bbpd_trim, code};

    desqo_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    always #HALF_PERIOD refck = ~refck;

    // The flop's output is retimed on the falling edge of refck
    always @(negedge refck) bbpd_q <= plan[66];

    always @(plan) begin
        if (plan[65:64] > 2'd0) begin
            divck <= #(plan[63:32]) 1'b1;
            divck <= #(plan[63:32] + DIVCK_HIGH) 1'b0;
        end
        if (plan[65:64] > 2'd1) begin
            divck <= #(plan[31:0]) 1'b1;
            divck <= #(plan[31:0] + DIVCK_HIGH) 1'b0;
        end
    end

endmodule
