// ----------------------------------------------------------------------
// pll_ctrl_reset_test.sv   Unknown outputs and bypass through resets
// ----------------------------------------------------------------------
`timescale 1ps / 1ps

module pll_ctrl_reset_test;

    localparam int OUTPUT_BITS = 35;

    logic       refclk = 1'b0;
    logic       rst_n;
    logic       fb     = 1'b0;
    logic       clk_mc = 1'b0;
    logic [3:0] addr   = 4'd0;
    logic [7:0] wdata  = 8'd0;
    logic       we     = 1'b0;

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

    logic                   reference_on = 1'b1;
    logic                   checking     = 1'b0;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [2:0]             fb_divider   = 3'd0;
    int                     unknown_bits;
    bit                     seen_lock    = 1'b0;

    bit                     bypass_watch = 1'b0;
    bit                     bypass_due   = 1'b0;
    bit                     bypass_wrong = 1'b0;
    bit                     bypass_now;
    int                     bypass_errors = 0;

    pll_ctrl dut (.*);

    assign outputs = {rdata, band, icp, nsel, half, pre, cal_lo, cal_hi, bypass,
                      pfd_rst, div_rst, locked, lol, cal_err};

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------
    // clk_mc at 800 MHz and fb at clk_mc / 8 make a loop that sits
    // exactly at N = 32, so the lock watch runs as well.
    always #5000 if (reference_on) refclk = ~refclk;
    always #625 clk_mc = ~clk_mc;

    always @(posedge clk_mc) begin
        if (div_rst !== 1'b0) begin
            fb_divider <= 3'd0;
            fb         <= 1'b0;
        end else begin
            fb_divider <= fb_divider + 1'b1;
            if (fb_divider == 3'd3) fb <= 1'b0;
            if (fb_divider == 3'd7) fb <= 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // Check every 1 ns
    // ------------------------------------------------------------------
    always #1000 if (checking) begin
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                seen_unknown[i] = 1'b1;
        if (locked === 1'b1) seen_lock = 1'b1;
    end

    // ------------------------------------------------------------------
    // bypass watch, one error a wrong stretch
    // ------------------------------------------------------------------
    // bypass_due marks the stretches in which the loop cannot have closed
    // (reset, failed calibration, REFCLK loss and the reference detect
    // after it). Elsewhere bypass must follow pfd_rst.
    always #1000 if (bypass_watch) begin
        bypass_now = bypass_due ? bypass !== 1'b1 : bypass !== pfd_rst;
        if (bypass_now && !bypass_wrong) begin
            bypass_errors++;
            $display("bypass error at %0t ps: bypass %b, pfd_rst %b, due %0d",
                     $time, bypass, pfd_rst, bypass_due);
        end
        bypass_wrong = bypass_now;
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge refclk);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge refclk);
        we    = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        #1000   rst_n = 1'b0;
        bypass_due   = 1'b1;
        #1000   bypass_watch = 1'b1;
        #122456 rst_n = 1'b1;
        checking = 1'b1;

        // Fixed oscillator: calibration must end in cal_err
        #30us;

        // Pump override closes the loop without a gain count
        write_register(4'h2, 8'h80 | 8'd12);
        bypass_due = 1'b0;
        #25us;

        // Every address read
        for (int a = 0; a < 16; a++) begin
            @(negedge refclk);
            addr = 4'(a);
        end

        // REFCLK lost for 1 us, then back. The loss is detected within
        // 16 VCO/8 counts (40 ns here), and reference detect then takes
        // 32 periods after the return.
        reference_on = 1'b0;
        #200ns bypass_due = 1'b1;
        #800ns reference_on = 1'b1;
        #300ns bypass_due = 1'b0;
        #29700ns;

        // Ratio, half bit and band override writes, then an asynchronous reset
        write_register(4'h0, 8'h04);
        write_register(4'h1, 8'h80 | 8'd5);
        #5us;
        #3333 rst_n = 1'b0;
        #1000 bypass_due = 1'b1;
        #1000 rst_n = 1'b1;

        // Overrides cleared by the reset, so calibration fails again
        #5us;

        unknown_bits = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (seen_unknown[i]) unknown_bits++;
        $display("lock_seen = %0d", seen_lock);
        $display("unknown_mask = %b", seen_unknown);
        $display("unknown_outputs = %0d", unknown_bits);
        $display("bypass_errors = %0d", bypass_errors);
        $finish;
    end

endmodule
