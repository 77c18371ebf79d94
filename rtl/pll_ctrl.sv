// ----------------------------------------------------------------------
// pll_ctrl.sv   Calibration, lock and register logic of the PLL
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       clk_mc,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [5:0] band,
    output logic [4:0] icp,
    output logic [1:0] nsel,
    output logic       half,
    output logic       pre,
    output logic       cal_lo,
    output logic       cal_hi,
    output logic       bypass,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       locked,
    output logic       lol,
    output logic       cal_err
);

    localparam int VCO_WIDTH = 12;
    localparam int FB_WIDTH  = 8;

    logic                 register_rst_n;
    logic                 sequencer_rst_n;
    logic                 mc_rst_n;
    logic                 toggle_rst_n;
    logic                 fb_rst_n;
    logic                 ref_lost;
    logic                 ref_toggle;
    logic [VCO_WIDTH-1:0] vco_gray;
    logic [VCO_WIDTH-1:0] vco_count;
    logic [FB_WIDTH-1:0]  fb_gray;
    logic [FB_WIDTH-1:0]  fb_count;

    logic       band_override;
    logic [5:0] band_value;
    logic       icp_override;
    logic [4:0] icp_value;
    logic       restart;
    logic       lock_enable;
    logic       lock_lost;
    logic [11:0] gain_count;
    logic [4:0]  state_code;

    // ------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------
    // A lost REFCLK resets the sequencer at once; the release waits for
    // two REFCLK edges, so it is always in step with the reference.
    pll_ctrl_reset_sync u_register_reset (
        .clk (refclk), .arst_n (rst_n), .rst_n (register_rst_n));

    pll_ctrl_reset_sync u_sequencer_reset (
        .clk (refclk), .arst_n (rst_n && !ref_lost), .rst_n (sequencer_rst_n));

    pll_ctrl_reset_sync u_mc_reset (
        .clk (clk_mc), .arst_n (rst_n), .rst_n (mc_rst_n));

    pll_ctrl_reset_sync u_toggle_reset (
        .clk (clk_mc), .arst_n (rst_n), .rst_n (toggle_rst_n));

    pll_ctrl_reset_sync u_fb_reset (
        .clk (fb), .arst_n (rst_n), .rst_n (fb_rst_n));

    // ------------------------------------------------------------------
    // VCO/8 count and reference watch
    // ------------------------------------------------------------------
    always_ff @(posedge refclk or negedge register_rst_n)
        if (!register_rst_n) ref_toggle <= 1'b0;
        else                  ref_toggle <= ~ref_toggle;

    pll_ctrl_ref_monitor #(.WIDTH(VCO_WIDTH)) u_ref_monitor (
        .clk_mc       (clk_mc),
        .rst_n        (mc_rst_n),
        .toggle_rst_n (toggle_rst_n),
        .ref_toggle   (ref_toggle),
        .vco_gray     (vco_gray),
        .ref_lost     (ref_lost)
    );

    pll_ctrl_gray_sync #(.WIDTH(VCO_WIDTH), .FALLING(1'b0)) u_vco_sync (
        .clk    (refclk),
        .rst_n  (sequencer_rst_n),
        .gray   (vco_gray),
        .binary (vco_count)
    );

    // ------------------------------------------------------------------
    // fb count, sampled on falling REFCLK edges
    // ------------------------------------------------------------------
    pll_ctrl_gray_counter #(.WIDTH(FB_WIDTH)) u_fb_counter (
        .clk    (fb),
        .rst_n  (fb_rst_n),
        .enable (1'b1),
        .gray   (fb_gray)
    );

    pll_ctrl_gray_sync #(.WIDTH(FB_WIDTH), .FALLING(1'b1)) u_fb_sync (
        .clk    (refclk),
        .rst_n  (sequencer_rst_n),
        .gray   (fb_gray),
        .binary (fb_count)
    );

    // ------------------------------------------------------------------
    // Sequencer and lock watch
    // ------------------------------------------------------------------
    pll_ctrl_sequencer u_sequencer (
        .clk           (refclk),
        .rst_n         (sequencer_rst_n),
        .nsel          (nsel),
        .half          (half),
        .band_override (band_override),
        .band_value    (band_value),
        .icp_override  (icp_override),
        .icp_value     (icp_value),
        .restart       (restart),
        .vco_count     (vco_count),
        .lock_lost     (lock_lost),
        .band          (band),
        .icp           (icp),
        .pre           (pre),
        .cal_lo        (cal_lo),
        .cal_hi        (cal_hi),
        .bypass        (bypass),
        .pfd_rst       (pfd_rst),
        .div_rst       (div_rst),
        .cal_err       (cal_err),
        .lock_enable   (lock_enable),
        .gain_count    (gain_count),
        .state_code    (state_code)
    );

    pll_ctrl_lock_detect u_lock_detect (
        .clk      (refclk),
        .rst_n    (sequencer_rst_n),
        .enable   (lock_enable),
        .half     (half),
        .fb_count (fb_count),
        .locked   (locked),
        .lost     (lock_lost)
    );

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------
    pll_ctrl_registers u_registers (
        .clk                (refclk),
        .rst_n              (register_rst_n),
        .addr               (addr),
        .wdata              (wdata),
        .we                 (we),
        .rdata              (rdata),
        .nsel               (nsel),
        .half               (half),
        .band_override      (band_override),
        .band_value         (band_value),
        .icp_override       (icp_override),
        .icp_value          (icp_value),
        .restart            (restart),
        .lol                (lol),
        .sequencer_in_reset (!sequencer_rst_n),
        .locked             (locked),
        .lock_lost          (lock_lost),
        .cal_err            (cal_err),
        .band               (band),
        .icp                (icp),
        .gain_count         (gain_count),
        .state_code         (state_code)
    );

endmodule
