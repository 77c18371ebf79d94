// ----------------------------------------------------------------------
// pll_ctrl_ref_monitor.sv   VCO/8 counter and reference loss detector
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_ref_monitor #(
    parameter int WIDTH = 12,
    parameter int LIMIT = 16
) (
    input  logic             clk_mc,
    input  logic             rst_n,
    input  logic             toggle_rst_n,
    input  logic             ref_toggle,
    output logic [WIDTH-1:0] vco_gray,
    output logic             ref_lost
);

    logic       half;
    logic       vco8_clock;
    logic [2:0] ref_sync;
    logic [4:0] since_edge;
    logic       ref_edge;

    // ------------------------------------------------------------------
    // VCO/8 clock
    // ------------------------------------------------------------------
    // The VCO/8 logic runs on a clock of its own rather than on clk_mc
    // with an enable: at 1.22 GHz an enable has one clk_mc period to pass
    // the synthesised next-state logic, which the slow corner can't meet.
    // The clock is taken from a copy of the toggle flop, so that its net
    // feeds clock pins alone and the toggle's inverter stays out of the
    // clock tree. The copy trails half by one edge, so its first rising
    // edge comes two clk_mc edges after the reset is released.
    // The pair is released by a synchroniser of its own (toggle_rst_n),
    // so that its reset net holds two pins beside it. On the shared net
    // the buffers left its recovery check at one clk_mc period with no
    // slack at the slow library.
    always_ff @(posedge clk_mc or negedge toggle_rst_n)
        if (!toggle_rst_n) begin
            half       <= 1'b0;
            vco8_clock <= 1'b0;
        end else begin
            half       <= ~half;
            vco8_clock <= half;
        end

    pll_ctrl_gray_counter #(.WIDTH(WIDTH)) u_vco_counter (
        .clk    (vco8_clock),
        .rst_n  (rst_n),
        .enable (1'b1),
        .gray   (vco_gray)
    );

    // Reference edges
    always_ff @(posedge vco8_clock or negedge rst_n)
        if (!rst_n) ref_sync <= 3'b000;
        else        ref_sync <= {ref_sync[1:0], ref_toggle};

    assign ref_edge = ref_sync[2] ^ ref_sync[1];

    // LIMIT ticks is two reference periods with the oscillator at its
    // highest frequency (6.4 GHz), so a slow oscillator only delays the
    // detection and never raises a false loss.
    always_ff @(posedge vco8_clock or negedge rst_n)
        if (!rst_n) begin
            since_edge <= '0;
            ref_lost   <= 1'b0;
        end else begin
            if (ref_edge)
                since_edge <= '0;
            else if (since_edge != 5'(LIMIT))
                since_edge <= since_edge + 1'b1;
            ref_lost <= !ref_edge && since_edge == 5'(LIMIT);
        end

endmodule
