// ----------------------------------------------------------------------
// pll_ctrl_sequencer.sv   Start-up, calibration and close sequence
// ----------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_ctrl_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  nsel,
    input  logic        half,
    input  logic        band_override,
    input  logic [5:0]  band_value,
    input  logic        icp_override,
    input  logic [4:0]  icp_value,
    input  logic        restart,
    input  logic [11:0] vco_count,
    input  logic        lock_lost,
    output logic [5:0]  band,
    output logic [4:0]  icp,
    output logic        pre,
    output logic        cal_lo,
    output logic        cal_hi,
    output logic        bypass,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic        cal_err,
    output logic        lock_enable,
    output logic [11:0] gain_count,
    output logic [4:0]  state_code
);

    // ------------------------------------------------------------------
    // Step lengths in REFCLK cycles
    // ------------------------------------------------------------------
    localparam int DETECT_PERIODS   = 32;
    localparam int GAP_CYCLES       = 4;
    localparam int PRECHARGE_CYCLES = 100;
    localparam int DIV_RST_CYCLES   = 4;
    localparam int PROBE_SETTLE     = 8;
    localparam int SEARCH_COUNT     = 32;
    localparam int CHOICE_COUNT     = 128;
    localparam int GAIN_SETTLE      = 48;
    localparam int GAIN_COUNT       = 256;
    localparam int CLOSE_CYCLES     = 150;

    // Plausible VCO/8 counts in one REFCLK period while detecting
    localparam int PERIOD_COUNT_MIN = 1;
    localparam int PERIOD_COUNT_MAX = 15;

    localparam logic [5:0] BAND_PRESET = 6'd32;
    localparam logic [4:0] ICP_PRESET  = 5'd21;

    // Trim constants K = 40.76 and K_half = 37.68, held as 100 K. K_half
    // is lower because the half-mode loop, with Rz doubled and sampled at
    // 50 MHz, is about 10% wider at the same pump code.
    localparam int K_TIMES_100      = 4076;
    localparam int K_HALF_TIMES_100 = 3768;

    typedef enum logic [4:0] {
        S_DETECT      = 5'd0,
        S_GAP         = 5'd1,
        S_PRECHARGE   = 5'd2,
        S_SEARCH      = 5'd3,
        S_CHOICE_LOW  = 5'd4,
        S_CHOICE_HIGH = 5'd5,
        S_PRE_GAP     = 5'd6,
        S_CAL_LO      = 5'd7,
        S_CAL_GAP     = 5'd8,
        S_CAL_HI      = 5'd9,
        S_CHECK       = 5'd10,
        S_DIVIDE      = 5'd11,
        S_CLOSE       = 5'd12,
        S_RUN         = 5'd13,
        S_ERR_GAP     = 5'd14,
        S_ERROR       = 5'd15
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic        counting;
    logic [2:0]  bit_index;
    logic [5:0]  band_kept;
    logic [11:0] count_start;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic [11:0] count_previous;
    logic [5:0]  good_periods;
    logic        divide_start;

    // ------------------------------------------------------------------
    // Targets for the selected ratio
    // ------------------------------------------------------------------
    // Every target scales with 2N in integer mode and 2N + 1 in half mode,
    // because the oscillator runs at (N + 0.5) x 100 MHz there while the
    // counts still run over REFCLK cycles.
    logic [5:0]  ratio;
    logic [6:0]  twice_ratio;
    logic [11:0] target_search;
    logic [11:0] target_choice;
    logic [11:0] target_gain;
    logic [11:0] min_gain;
    logic [19:0] two_kn;

    always_comb begin
        case ({half, nsel})
            3'b000:  min_gain = 12'd35;
            3'b001:  min_gain = 12'd40;
            3'b100:  min_gain = 12'd36;
            3'b101:  min_gain = 12'd42;
            3'b010,
            3'b011:  min_gain = 12'd46;
            default: min_gain = 12'd47;
        endcase
        case (nsel)
            2'd0:    ratio = 6'd24;
            2'd1:    ratio = 6'd28;
            default: ratio = 6'd32;
        endcase
        twice_ratio   = {ratio, half};
        target_search = 12'(twice_ratio) << 1;
        target_choice = 12'(twice_ratio) << 3;
        target_gain   = 12'(twice_ratio) << 4;
        two_kn        = 20'(half ? K_HALF_TIMES_100 : K_TIMES_100) * 20'(twice_ratio);
    end

    // ------------------------------------------------------------------
    // Window count and the checks before the division
    // ------------------------------------------------------------------
    logic [11:0]        window_count;
    logic [11:0]        period_count;
    logic               period_good;
    logic [11:0]        choice_error_low;
    logic [11:0]        choice_error_high;
    logic [11:0]        count_choice_low;
    logic signed [12:0] gain_difference;
    logic [25:0]        gain_times_100;
    logic [25:0]        gain_times_6500;
    logic               target_inside;
    logic               gain_enough;
    logic               code_in_range;
    logic               divider_busy;
    logic               divider_done;
    logic [5:0]         quotient;

    assign window_count = vco_count - count_start;
    assign period_count = vco_count - count_previous;
    assign period_good  = period_count >= 12'(PERIOD_COUNT_MIN)
                       && period_count <= 12'(PERIOD_COUNT_MAX);

    assign count_choice_low  = count_low;
    assign choice_error_low  = count_choice_low >= target_choice ? count_choice_low - target_choice
                                                                 : target_choice - count_choice_low;
    assign choice_error_high = window_count >= target_choice ? window_count - target_choice
                                                             : target_choice - window_count;

    assign gain_difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign gain_times_100  = 26'(gain_difference[11:0]) * 26'd100;
    assign gain_times_6500 = 26'(gain_difference[11:0]) * 26'd6500;
    assign target_inside   = count_low <= target_gain && target_gain <= count_high;
    assign gain_enough     = gain_difference >= $signed({1'b0, min_gain});

    // icp = round(K M / d) - 1 lies in 0..31 when K M / d lies in [0.5, 32.5),
    // with M = N, or N + 0.5 in half mode
    assign code_in_range = gain_times_100 <= 26'(two_kn) && 26'(two_kn) < gain_times_6500;

    // round(K M / d) = floor((2 K M + d) / 2d), scaled by 100
    pll_ctrl_divider u_divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (two_kn + 20'(gain_times_100)),
        .denominator (20'(gain_times_100) << 1),
        .busy        (divider_busy),
        .done        (divider_done),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------
    // Step sequence
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= S_DETECT;
            timer          <= '0;
            counting       <= 1'b0;
            bit_index      <= '0;
            band_kept      <= '0;
            band           <= BAND_PRESET;
            icp            <= ICP_PRESET;
            count_start    <= '0;
            count_low      <= '0;
            count_high     <= '0;
            count_previous <= '0;
            good_periods   <= '0;
            divide_start   <= 1'b0;
            cal_err        <= 1'b0;
            gain_count     <= '0;
        end else begin
            timer        <= timer + 1'b1;
            divide_start <= 1'b0;

            if (restart && state != S_DETECT) begin
                state   <= S_GAP;
                timer   <= '0;
                cal_err <= 1'b0;
            end else begin
                case (state)

                    // Reference detect
                    S_DETECT: begin
                        count_previous <= vco_count;
                        if (!period_good)
                            good_periods <= '0;
                        else if (good_periods == 6'(DETECT_PERIODS - 1)) begin
                            state <= S_GAP;
                            timer <= '0;
                        end else
                            good_periods <= good_periods + 1'b1;
                    end

                    // Every switch open before precharge
                    S_GAP: begin
                        if (timer == 9'(GAP_CYCLES - 1)) begin
                            state <= S_PRECHARGE;
                            timer <= '0;
                            band  <= band_override ? band_value : BAND_PRESET;
                            icp   <= icp_override ? icp_value : ICP_PRESET;
                        end
                    end

                    S_PRECHARGE: begin
                        if (timer == 9'(PRECHARGE_CYCLES - 1)) begin
                            timer    <= '0;
                            counting <= 1'b0;
                            if (band_override)
                                state <= S_PRE_GAP;
                            else begin
                                state     <= S_SEARCH;
                                bit_index <= 3'd5;
                                band_kept <= '0;
                                band      <= 6'b100000;
                            end
                        end
                    end

                    // Binary search, one bit a probe
                    S_SEARCH: begin
                        if (!counting && timer == 9'(PROBE_SETTLE - 1)) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= vco_count;
                        end else if (counting && timer == 9'(SEARCH_COUNT - 1)) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            if (bit_index == 3'd0) begin
                                state     <= S_CHOICE_LOW;
                                band_kept <= window_count <= target_search ? band : band ^ 6'b000001;
                                band      <= window_count <= target_search ? band : band ^ 6'b000001;
                            end else begin
                                bit_index <= bit_index - 1'b1;
                                band      <= (window_count <= target_search ? band : band ^ (6'd1 << bit_index))
                                             | (6'd1 << (bit_index - 1'b1));
                            end
                        end
                    end

                    // Two-band choice over 128 cycles
                    S_CHOICE_LOW: begin
                        if (!counting && timer == 9'(PROBE_SETTLE - 1)) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= vco_count;
                        end else if (counting && timer == 9'(CHOICE_COUNT - 1)) begin
                            counting  <= 1'b0;
                            timer     <= '0;
                            count_low <= window_count;
                            if (band_kept == 6'd63)
                                state <= S_PRE_GAP;
                            else begin
                                state <= S_CHOICE_HIGH;
                                band  <= band_kept + 1'b1;
                            end
                        end
                    end

                    S_CHOICE_HIGH: begin
                        if (!counting && timer == 9'(PROBE_SETTLE - 1)) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= vco_count;
                        end else if (counting && timer == 9'(CHOICE_COUNT - 1)) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            state    <= S_PRE_GAP;
                            if (!(choice_error_high < choice_error_low))
                                band <= band_kept;
                        end
                    end

                    // pre released ahead of any cal switch
                    S_PRE_GAP: begin
                        if (timer == 9'(GAP_CYCLES - 1)) begin
                            timer    <= '0;
                            counting <= 1'b0;
                            if (icp_override) state <= S_CLOSE;
                            else              state <= S_CAL_LO;
                        end
                    end

                    // Gain count at both cal voltages
                    S_CAL_LO: begin
                        if (!counting && timer == 9'(GAIN_SETTLE - 1)) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= vco_count;
                        end else if (counting && timer == 9'(GAIN_COUNT - 1)) begin
                            counting  <= 1'b0;
                            timer     <= '0;
                            count_low <= window_count;
                            state     <= S_CAL_GAP;
                        end
                    end

                    S_CAL_GAP: begin
                        if (timer == 9'(GAP_CYCLES - 1)) begin
                            timer <= '0;
                            state <= S_CAL_HI;
                        end
                    end

                    S_CAL_HI: begin
                        if (!counting && timer == 9'(GAIN_SETTLE - 1)) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= vco_count;
                        end else if (counting && timer == 9'(GAIN_COUNT - 1)) begin
                            counting   <= 1'b0;
                            timer      <= '0;
                            count_high <= window_count;
                            state      <= S_CHECK;
                        end
                    end

                    // Every test made before the division
                    S_CHECK: begin
                        timer      <= '0;
                        gain_count <= gain_difference[11:0];
                        if (target_inside && gain_enough && code_in_range) begin
                            state        <= S_DIVIDE;
                            divide_start <= 1'b1;
                        end else begin
                            state   <= S_ERR_GAP;
                            cal_err <= 1'b1;
                        end
                    end

                    S_DIVIDE: begin
                        if (divider_done) begin
                            state <= S_CLOSE;
                            timer <= '0;
                            icp   <= 5'(quotient - 1'b1);
                        end
                    end

                    // Loop closed, acquisition then lock watch
                    S_CLOSE: begin
                        if (timer == 9'(CLOSE_CYCLES - 1)) begin
                            state <= S_RUN;
                            timer <= '0;
                        end
                    end

                    S_RUN: begin
                        timer <= '0;
                        if (lock_lost)
                            state <= S_GAP;
                    end

                    // Filter held at precharge after a failed calibration
                    S_ERR_GAP: begin
                        if (timer == 9'(GAP_CYCLES - 1)) begin
                            state <= S_ERROR;
                            timer <= '0;
                        end
                    end

                    S_ERROR: timer <= '0;

                    default: state <= S_GAP;
                endcase
            end
        end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    // Switch controls leave flops so that a decode glitch never reaches
    // an analog switch. Every output follows its state one cycle late.
    logic pre_next;
    logic cal_lo_next;
    logic cal_hi_next;
    logic running_next;
    logic div_rst_next;

    // The lock detector takes the state itself, so locked falls on the
    // same edge on which pfd_rst rises.
    assign lock_enable = state == S_RUN;

    always_comb begin
        pre_next     = state == S_PRECHARGE || state == S_SEARCH || state == S_CHOICE_LOW
                    || state == S_CHOICE_HIGH || state == S_ERROR;
        cal_lo_next  = state == S_CAL_LO;
        cal_hi_next  = state == S_CAL_HI || state == S_CHECK || state == S_DIVIDE;
        running_next = state == S_CLOSE || state == S_RUN;
        div_rst_next = state == S_PRECHARGE && timer < 9'(DIV_RST_CYCLES);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pre          <= 1'b0;
            cal_lo       <= 1'b0;
            cal_hi       <= 1'b0;
            bypass       <= 1'b1;
            pfd_rst      <= 1'b1;
            div_rst      <= 1'b1;
        end else begin
            pre          <= pre_next;
            cal_lo       <= cal_lo_next;
            cal_hi       <= cal_hi_next;
            bypass       <= !running_next;
            pfd_rst      <= !running_next;
            div_rst      <= div_rst_next;
        end

    assign state_code = state;

endmodule
