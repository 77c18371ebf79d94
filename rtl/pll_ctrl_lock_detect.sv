// ----------------------------------------------------------------------
// pll_ctrl_lock_detect.sv   Lock and loss of lock from carried counts
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       half,
    input  logic [7:0] fb_count,
    output logic       locked,
    output logic       lost
);

    localparam int WINDOW_CYCLES = 32;    // fb cycles, so 64 REFCLK cycles in half mode
    localparam int STABLE_WINDOWS = 8;
    localparam int LOSS_STEP = 2;

    logic [7:0]        fb_sampled;
    logic [5:0]        window_timer;
    logic              primed;
    logic [7:0]        fb_previous;
    logic signed [9:0] difference;
    logic signed [9:0] difference_at_lock;
    logic [3:0]        stable_windows;

    logic [7:0]         fb_step;
    logic signed [9:0]  difference_next;
    logic signed [10:0] moved;
    logic               window_end;

    // fb_count is captured on falling edges of REFCLK, half a period from
    // the locked fb edges, so every window boundary falls on a falling edge.
    // It is registered again on the rising edge, so the window arithmetic
    // has a whole REFCLK period rather than the half after the falling edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) fb_sampled <= '0;
        else        fb_sampled <= fb_count;

    assign window_end      = window_timer == (half ? 6'(2 * WINDOW_CYCLES - 1) : 6'(WINDOW_CYCLES - 1));
    assign fb_step         = fb_sampled - fb_previous;
    assign difference_next = difference + $signed({2'b00, fb_step}) - 10'sd32;
    assign moved           = difference_next - difference_at_lock;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_timer       <= '0;
            primed             <= 1'b0;
            fb_previous        <= '0;
            difference         <= '0;
            difference_at_lock <= '0;
            stable_windows     <= '0;
            locked             <= 1'b0;
            lost               <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                // In half mode the first window counts from the sample
                // taken here, because a priming window of 64 cycles would
                // end the cold start at 20.04 us. Integer mode keeps its
                // priming window and its signed-off lock time.
                window_timer   <= '0;
                primed         <= half;
                fb_previous    <= fb_sampled;
                difference     <= '0;
                stable_windows <= '0;
                locked         <= 1'b0;
            end else begin
                window_timer <= window_end ? 6'd0 : window_timer + 1'b1;
                if (window_end) begin
                    fb_previous <= fb_sampled;
                    primed      <= 1'b1;
                    if (primed) begin
                        difference <= difference_next;
                        if (!locked) begin
                            if (fb_step != 8'(WINDOW_CYCLES)) begin
                                stable_windows <= '0;
                            end else if (stable_windows == 4'(STABLE_WINDOWS - 1)) begin
                                locked             <= 1'b1;
                                difference_at_lock <= difference_next;
                            end else begin
                                stable_windows <= stable_windows + 1'b1;
                            end
                        end else if (moved >= 11'sd0 + LOSS_STEP || moved <= 11'sd0 - LOSS_STEP) begin
                            locked <= 1'b0;
                            lost   <= 1'b1;
                        end
                    end
                end
            end
        end

endmodule
