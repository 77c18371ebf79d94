// ----------------------------------------------------------------------
// pll_ctrl_tb.sv   pll_ctrl with the plant's clk_mc oscillator
// ----------------------------------------------------------------------
`timescale 1fs / 1fs

module pll_ctrl_tb;

    logic        refclk = 1'b0;
    logic        rst_n;
    logic        fb     = 1'b0;
    logic        clk_mc = 1'b0;
    logic [3:0]  addr   = 4'd0;
    logic [7:0]  wdata  = 8'd0;
    logic        we     = 1'b0;

    // Half period of clk_mc in fs, written by the plant; 0 stops it
    logic [63:0] mc_half_fs = 64'd0;

    logic [7:0] rdata;
    logic [5:0] band;
    logic [4:0] icp;
    logic [1:0] nsel;
    logic       half;
    logic       pre;
    logic       cal_lo;
    logic       cal_hi;
    logic       bypass;
    logic       pfd_rst;
    logic       div_rst;
    logic       locked;
    logic       lol;
    logic       cal_err;

    pll_ctrl dut (.*);

    // clk_mc, the VCO divided by 4
    initial forever begin
        if (mc_half_fs == 64'd0)
            #1000000;
        else
            #(mc_half_fs) clk_mc = ~clk_mc;
    end

endmodule
