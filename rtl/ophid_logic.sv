// OPHID loop logic

// Integral word format
package ophid_word;
    localparam int FRACTION = 8;
    localparam int WIDTH = 11 + FRACTION;
endpackage

// Integral filter, delta-sigma and lock detection
module ophid_filter
    import ophid_word::*;
#(
    parameter logic [WIDTH-1:0] RESET_WORD = WIDTH'(1024 << FRACTION)
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic [9:0]       cnt,
    input  logic             sign,
    input  logic             ovr,
    input  logic [2:0]       ki,

    input  logic             live,
    input  logic             hold,
    input  logic             load,
    input  logic [WIDTH-1:0] load_word,

    output logic [WIDTH-1:0] word,
    output logic [10:0]      dac,
    output logic [6:0]       zero_run,
    output logic             locked,
    output logic             lol,
    output logic             lost,
    output logic             restart
);

    localparam logic [WIDTH-1:0] WORD_MIN = WIDTH'(64 << FRACTION);
    localparam logic [WIDTH-1:0] WORD_MAX = WIDTH'(1983 << FRACTION);
    localparam int STEP_WIDTH = FRACTION + 8;
    localparam logic [STEP_WIDTH-1:0] ONE_STEP = STEP_WIDTH'(1 << FRACTION);

    // Count-0 step from one DAC step (gear 0) down to GEAR_FLOOR halvings
    localparam int GEAR_FLOOR = FRACTION - 1;
    localparam int GEAR_BITS = $clog2(GEAR_FLOOR + 1);
    // Count-0 results of one sign in a row that double the step, a power of two
    localparam int RUN_LENGTH = 16;
    localparam int RUN_BITS = $clog2(RUN_LENGTH);

    logic [WIDTH-1:0]     word_q;
    logic [FRACTION-1:0]  accum;
    logic [10:0]          dac_q;
    logic [9:0]           ovr_run;
    logic [9:0]           ovr_limit;
    logic [6:0]           clamp_run;
    logic                 wide;
    logic                 wide_before;
    logic [GEAR_BITS-1:0] gear;
    logic                 zero_seen;
    logic                 zero_sign;
    logic [RUN_BITS-1:0]  same_run;

    function automatic logic [WIDTH-1:0] clamp_word(input logic signed [WIDTH+1:0] value);
        if (value < $signed({2'b00, WORD_MIN}))
            return WORD_MIN;
        else if (value > $signed({2'b00, WORD_MAX}))
            return WORD_MAX;
        else
            return value[WIDTH-1:0];
    endfunction

    // Increment in fraction LSBs
    logic [2:0]                magnitude;
    logic [STEP_WIDTH-1:0]     d_step;
    logic [STEP_WIDTH-1:0]     per_count;
    logic signed [WIDTH+1:0]   word_up;
    logic signed [WIDTH+1:0]   word_down;

    assign magnitude = ovr || cnt > 10'd7 ? 3'd7 : cnt[2:0];
    assign d_step    = ONE_STEP >> gear;
    assign per_count = (ONE_STEP >> 2) << ki;
    assign word_up   = $signed({2'b00, word_q}) + $signed({{(WIDTH+2-STEP_WIDTH){1'b0}}, d_step});
    assign word_down = $signed({2'b00, word_q}) - $signed({{(WIDTH+2-STEP_WIDTH){1'b0}}, d_step});

    // Word and delta-sigma for each of the 16 results
    // The converter's result settles only a quarter period before the edge, so every sign and
    // magnitude is summed ahead of it and the result just selects one (index {sign, magnitude}).
    logic [15:0][WIDTH-1:0]    word_choice;
    logic [15:0][FRACTION-1:0] accum_choice;
    logic [15:0][10:0]         dac_choice;

    for (genvar choice = 0; choice < 16; choice++) begin : result
        logic signed [WIDTH+1:0] counts;
        logic [FRACTION:0]       sum;

        assign counts = $signed({{(WIDTH+2-STEP_WIDTH){1'b0}}, STEP_WIDTH'((choice % 8) * per_count)});

        assign word_choice[choice]  = clamp_word(choice >= 8 ? word_up + counts : word_down - counts);
        assign sum                  = {1'b0, accum} + {1'b0, word_choice[choice][FRACTION-1:0]};
        assign accum_choice[choice] = sum[FRACTION-1:0];
        assign dac_choice[choice]   = word_choice[choice][WIDTH-1:FRACTION] + 11'(sum[FRACTION]);
    end

    // Word and delta-sigma of a load or an open loop
    // A load wins over the result of the same edge, so an override write lands in a running loop
    logic [WIDTH-1:0]          word_fixed;
    logic [FRACTION:0]         sum_fixed;
    logic [10:0]               dac_fixed;

    assign word_fixed = load ? clamp_word($signed({2'b00, load_word})) : word_q;
    assign sum_fixed  = {1'b0, accum} + {1'b0, word_fixed[FRACTION-1:0]};
    assign dac_fixed  = word_fixed[WIDTH-1:FRACTION] + 11'(sum_fixed[FRACTION]);

    // Select the result
    // The low count bits pick among each sign's results while the saturation of a large count
    // or ovr still settles, because that decode is the slower one.
    logic                      saturated;
    logic [1:0][WIDTH-1:0]     word_signed;
    logic [1:0][FRACTION-1:0]  accum_signed;
    logic [1:0][10:0]          dac_signed;
    logic [WIDTH-1:0]          word_next;
    logic [FRACTION-1:0]       accum_next;
    logic [10:0]               dac_next;

    assign saturated = ovr || cnt[9:3] != 0;

    for (genvar side = 0; side < 2; side++) begin : pick
        assign word_signed[side]  = saturated ? word_choice[side * 8 + 7] : word_choice[side * 8 + cnt[2:0]];
        assign accum_signed[side] = saturated ? accum_choice[side * 8 + 7] : accum_choice[side * 8 + cnt[2:0]];
        assign dac_signed[side]   = saturated ? dac_choice[side * 8 + 7] : dac_choice[side * 8 + cnt[2:0]];
    end

    assign word_next  = load || !live ? word_fixed : word_signed[sign];
    assign accum_next = load || !live ? sum_fixed[FRACTION-1:0] : accum_signed[sign];
    assign dac_next   = load || !live ? dac_fixed : dac_signed[sign];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_q <= RESET_WORD;
            accum  <= '0;
            dac_q  <= RESET_WORD[WIDTH-1:FRACTION];
        end else if (hold) begin
            accum <= '0;
        end else begin
            word_q <= word_next;
            accum  <= accum_next;
            dac_q  <= dac_next;
        end
    end

    assign word = word_q;
    assign dac  = dac_q;

    // Gear of the count-0 step
    // The step of a result is the d held before it. Any reset of d also
    // forgets the last count-0 sign, so the next count-0 result cannot halve d.
    // same_run holds the count-0 results of one sign since the last reversal or
    // doubling, and wraps to 0 on the result that doubles d.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear      <= '0;
            zero_seen <= 1'b0;
            zero_sign <= 1'b0;
            same_run  <= '0;
        end else if (!live || ovr || magnitude >= 3'd2) begin
            gear      <= '0;
            zero_seen <= 1'b0;
            same_run  <= '0;
        end else if (magnitude == 0) begin
            zero_seen <= 1'b1;
            zero_sign <= sign;
            if (zero_seen && sign != zero_sign) begin
                same_run <= RUN_BITS'(1);
                if (gear != GEAR_BITS'(GEAR_FLOOR))
                    gear <= gear + 1'b1;
            end else begin
                same_run <= same_run + 1'b1;
                if (&same_run && gear != '0)
                    gear <= gear - 1'b1;
            end
        end
    end

    // Longest ovr run that a slew across the clamp range takes
    // Every ovr result after the first moves the word by 7 counts plus one DAC step.
    always_comb begin
        case (ki)
            3'd0:    ovr_limit = 10'd698;
            3'd1:    ovr_limit = 10'd427;
            3'd2:    ovr_limit = 10'd240;
            3'd3:    ovr_limit = 10'd128;
            default: ovr_limit = 10'd67;
        endcase
    end

    assign wide = ovr || magnitude >= 3'd2;

    // Lock and loss of lock
    // lol survives the loop opening, so that it stays up through a calibration
    // until the next lock is declared.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zero_run    <= '0;
            ovr_run     <= '0;
            clamp_run   <= '0;
            wide_before <= 1'b0;
            locked      <= 1'b0;
            lol         <= 1'b0;
            lost        <= 1'b0;
            restart     <= 1'b0;
        end else if (!live) begin
            zero_run    <= '0;
            ovr_run     <= '0;
            clamp_run   <= '0;
            wide_before <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
            restart     <= 1'b0;
        end else begin
            if (ovr || cnt != 0)
                zero_run <= '0;
            else if (zero_run != 7'd64)
                zero_run <= zero_run + 1'b1;

            if (!ovr)
                ovr_run <= '0;
            else if (ovr_run != 10'd1023)
                ovr_run <= ovr_run + 1'b1;

            if (word_q != WORD_MIN && word_q != WORD_MAX)
                clamp_run <= '0;
            else if (clamp_run != 7'd64)
                clamp_run <= clamp_run + 1'b1;

            wide_before <= wide;

            lost <= locked && (ovr || (wide && wide_before));
            if (ovr || (wide && wide_before)) begin
                locked <= 1'b0;
                if (locked)
                    lol <= 1'b1;
            end else if (zero_run == 7'd63 && cnt == 0) begin
                locked <= 1'b1;
                lol    <= 1'b0;
            end

            restart <= (ovr && ovr_run >= ovr_limit)
                    || (clamp_run == 7'd63 && (word_q == WORD_MIN || word_q == WORD_MAX));
        end
    end

endmodule


// Serial divider
module ophid_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] dividend,
    input  logic [15:0] divisor,
    output logic [23:0] quotient,
    output logic        done
);

    logic [4:0]  remaining;
    logic [15:0] remainder;
    logic [15:0] divisor_q;
    logic [16:0] trial;

    assign trial = {remainder, quotient[23]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            remainder <= '0;
            divisor_q <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else begin
            done <= !start && remaining == 5'd1;
            if (start) begin
                remaining <= 5'd24;
                remainder <= '0;
                divisor_q <= divisor;
                quotient  <= dividend;
            end else if (remaining != 0) begin
                remaining <= remaining - 1'b1;
                if (trial >= {1'b0, divisor_q}) begin
                    remainder <= 16'(trial - {1'b0, divisor_q});
                    quotient  <= {quotient[22:0], 1'b1};
                end else begin
                    remainder <= trial[15:0];
                    quotient  <= {quotient[22:0], 1'b0};
                end
            end
        end
    end

endmodule


// APB registers
module ophid_registers #(
    parameter bit         PRESET = 1'b0,
    parameter logic [4:0] PRESET_N = 5'd24,
    parameter logic [1:0] PRESET_POST = 2'd0
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:2]  paddr,
    // The bus is 32 bits wide and no register uses bits 31:30
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        standby,
    output logic        recal,
    output logic        out_en,
    output logic        override,
    output logic [4:0]  conf_n,
    output logic [1:0]  conf_post,
    output logic        codes_write,
    output logic [29:0] codes_data,

    input  logic        locked,
    input  logic        lost,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [4:0]  state,
    input  logic [1:0]  failures,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic [4:0]  ratio,
    input  logic [10:0] integ,
    input  logic [2:0]  ki
);

    localparam logic [2:0] CTRL = 3'd0, CONF = 3'd1, STATUS = 3'd2, CODES = 3'd3;

    logic        n_refused;
    logic        lol_sticky;
    logic [7:0]  losses;
    logic        codes_pending;
    logic [2:0]  index;
    logic        setup;
    logic        access_write;
    logic        n_valid;
    logic [31:0] read_value;
    logic        error;

    assign index        = paddr;
    assign setup        = psel && !penable;
    assign access_write = psel && penable && pwrite;
    assign n_valid      = pwdata[4:0] >= 5'd12 && pwdata[4:0] <= 5'd24;
    assign pready       = 1'b1;

    // Read mux and error
    always_comb begin
        read_value = '0;
        error      = 1'b0;
        case (index)
            CTRL:   read_value = {27'd0, override, out_en, 1'b0, standby, enable};
            CONF:   read_value = {22'd0, conf_post, 3'd0, conf_n};
            STATUS: read_value = {losses, 6'd0, failures, 3'd0, state, 3'd0, lol_sticky, n_refused, cal_fail, cal_done,
                                  locked};
            CODES:  read_value = {2'd0, ki, integ, ratio, icp, band};
            default: error = 1'b1;
        endcase
        if (pwrite && index == CONF && !n_valid)
            error = 1'b1;
        if (pwrite && index == CODES && !override)
            error = 1'b1;
    end

    // Capture read data and the error in the setup phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else if (setup) begin
            prdata  <= pwrite ? 32'd0 : read_value;
            pslverr <= error;
        end
    end

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            standby     <= 1'b0;
            recal       <= 1'b0;
            out_en      <= 1'b1;
            override    <= PRESET;
            conf_n      <= PRESET_N;
            conf_post   <= PRESET_POST;
            n_refused     <= 1'b0;
            lol_sticky    <= 1'b0;
            losses        <= '0;
            codes_pending <= 1'b0;
            codes_write   <= 1'b0;
            codes_data    <= '0;
        end else begin
            recal         <= 1'b0;
            codes_pending <= 1'b0;
            codes_write   <= codes_pending;
            if (access_write) begin
                case (index)
                    CTRL: begin
                        enable   <= pwdata[0];
                        standby  <= pwdata[1];
                        recal    <= pwdata[2];
                        out_en   <= pwdata[3];
                        override <= pwdata[4];
                    end
                    CONF: begin
                        n_refused <= !n_valid;
                        if (n_valid) begin
                            conf_n    <= pwdata[4:0];
                            conf_post <= pwdata[9:8];
                        end
                    end
                    // Close the output gate and apply new codes two cycles later, so
                    // that the output divider's gate has shut before the ring moves
                    CODES: if (override) begin
                        out_en        <= 1'b0;
                        codes_pending <= 1'b1;
                        codes_data    <= pwdata[29:0];
                    end
                    STATUS: if (pwdata[4])
                        lol_sticky <= 1'b0;
                    default: ;
                endcase
            end

            // Record a loss of lock, which wins over a clear on the same edge
            if (lost) begin
                lol_sticky <= 1'b1;
                if (losses != 8'd255)
                    losses <= losses + 1'b1;
            end
        end
    end

endmodule


// Sequencer and top
module ophid_logic
    import ophid_word::*;
#(
    parameter int unsigned BIAS_CYCLES = 100,
    parameter int unsigned SYNC_CYCLES = 2,
    parameter bit CLOSED = 1'b0,
    parameter int PUMP_HOLD = 0,
    parameter bit PRESET = 1'b0,
    parameter logic [4:0]  PRESET_BAND = 5'd16,
    parameter logic [5:0]  PRESET_ICP = 6'd32,
    parameter logic [4:0]  PRESET_RATIO = 5'd16,
    parameter logic [10:0] PRESET_INTEG = 11'd1024,
    parameter logic [4:0]  PRESET_N = 5'd24,
    parameter logic [1:0]  PRESET_POST = 2'd0,
    parameter logic [2:0]  PRESET_KI = 3'd2
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:2]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic [9:0]  cnt,
    input  logic        sign,
    input  logic        ovr,

    output logic [10:0] dac,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [4:0]  ratio,
    output logic [4:0]  n,
    output logic [1:0]  sel,
    output logic        oe,
    output logic        sync,
    output logic        pfd_clr,
    output logic        t2d_clr,
    output logic        cal,
    output logic        ring_en,
    output logic        bias_en,
    output logic        hold_up,
    output logic        hold_dn,
    output logic        gm_fast,

    output logic        locked,
    output logic        lol,
    output logic [WIDTH-1:0] word
);

    localparam logic [FRACTION-1:0] NO_FRACTION = '0;
    localparam logic [WIDTH-1:0] RESET_WORD = PRESET_INTEG < 11'd64 ? {11'd64, NO_FRACTION}
                                            : PRESET_INTEG > 11'd1983 ? {11'd1983, NO_FRACTION}
                                            : {PRESET_INTEG, NO_FRACTION};
    localparam int unsigned WAIT_CYCLES = BIAS_CYCLES > SYNC_CYCLES ? BIAS_CYCLES : SYNC_CYCLES;
    localparam int unsigned TIMER_WIDTH = WAIT_CYCLES > 31 ? $clog2(WAIT_CYCLES + 1) : 5;

    // Calibration constants
    localparam logic [10:0] MID_CODE = 11'd1024;
    localparam logic [10:0] GUARD_LOW = 11'd256;
    localparam logic [10:0] GUARD_HIGH = 11'd1791;
    localparam logic [7:0]  TRIM_SPAN = 8'd128;
    // Codes per unit of relative frequency error, for a band that tunes 40% over
    // the 2048 codes. It only ranks the two bands and sets the first preset.
    localparam logic [12:0] NOMINAL_SPAN = 13'd5120;
    localparam logic [5:0]  HOLD_CODE = 6'd4;
    localparam int unsigned GATE_CYCLES = 2;
    localparam int unsigned RING_START_CYCLES = 5;
    localparam int unsigned SETTLE_CYCLES = 2;
    localparam int unsigned COUNT_CYCLES = 16;
    // Kprop is counted over 32 cycles, because its held difference is small and one
    // count in 16 cycles moved icp by up to 10%.
    localparam int unsigned KPROP_COUNT_CYCLES = 32;
    localparam logic [9:0]  LOCK_TIMEOUT = 10'd511;
    // Kprop counts (up minus dn over 32 cycles) of 27 to 123 were seen at every corner, N and
    // preset of the model and loop benches. The range of the two-count sum allows half the
    // smallest and twice the largest.
    localparam logic [9:0]  KPROP_MIN = 10'd24;
    localparam logic [9:0]  KPROP_MAX = 10'd512;
    // A gate open for fewer cycles would pass a runt
    localparam logic [2:0]  GATE_MIN_OPEN = 3'd4;
    localparam logic [3:0]  QUIET_CYCLES = 4'd8;

    typedef enum logic [4:0] {
        IDLE, BIAS, GATE, CAL_START, RING_WAIT, MEAS_SETTLE, MEAS_COUNT, MEAS_READ,
        SEARCH, NEIGHBOUR, NEIGHBOUR_READ, PRESET_FAST, PRESET_SLOW, CHOOSE, GUARD, STEP,
        STEP_DONE, TRIM_NEXT, CORRECT, CORRECTED, TRIM_CHECK, ICP_DIVIDE, RATIO_PICK, HOLD,
        RUN, STANDBY, WAKE_CORRECT, TRIM_DONE, FAIL, DIVIDE
    } state_t;

    typedef enum logic [1:0] {HOLD_NONE, HOLD_UP, HOLD_DN} pump_hold_t;

    // Registers
    logic        enable, standby, recal, out_en, override;
    logic [4:0]  conf_n;
    logic [1:0]  conf_post;
    logic        codes_write;
    logic [29:0] codes_data;

    state_t                 state, resume;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   live;
    logic [4:0]             n_active;
    logic [4:0]             band_q;
    logic [5:0]             icp_q;
    logic [4:0]             ratio_q;
    logic [2:0]             ki_q;
    pump_hold_t             pump_hold;

    logic [2:0]  bit_index;
    logic [4:0]  band_fast;
    logic        fast_valid, slow_valid;
    logic [9:0]  count_fast, count_slow, count_value, count_a1, count_b1, count_b2;
    logic [1:0]  trim_stage;
    logic [1:0]  recounts;
    logic        trim_kprop;
    logic [10:0] distance_fast;
    logic signed [12:0] preset;
    logic signed [12:0] preset_inside;
    logic [1:0]  step_dir;
    logic        refined;
    logic        error_negative;
    logic [9:0]  kdac_count;
    logic [FRACTION+7:0] word_per_count;
    logic        trimmed;
    logic        bias_done;
    logic        cal_done, cal_fail;
    logic [1:0]  failures;
    logic [9:0]  lock_timer;
    logic        lock_seen;
    logic        wake_near;
    logic        gate_open;
    logic [2:0]  gate_age;
    logic [3:0]  quiet_run;
    logic        slew_closed;
    logic [WIDTH-1:0] locked_word;
    logic        load;
    logic [WIDTH-1:0] load_word;

    logic        div_start;
    logic [23:0] div_dividend;
    logic [15:0] div_divisor;
    logic [23:0] quotient;
    logic        div_done;

    logic [6:0]  zero_run;
    logic        filter_locked, filter_lol, filter_lost, filter_restart;
    logic        feedback_lost;

    ophid_registers #(
        .PRESET(PRESET),
        .PRESET_N(PRESET_N),
        .PRESET_POST(PRESET_POST)
    ) registers (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .standby(standby), .recal(recal), .out_en(out_en), .override(override),
        .conf_n(conf_n), .conf_post(conf_post), .codes_write(codes_write), .codes_data(codes_data),
        .locked(locked), .lost(filter_lost), .cal_done(cal_done), .cal_fail(cal_fail), .state(state),
        .failures(failures), .band(band_q), .icp(icp_q), .ratio(ratio_q), .integ(word[WIDTH-1:FRACTION]), .ki(ki_q)
    );

    ophid_divider divider (
        .clk(clk), .rst_n(rst_n), .start(div_start), .dividend(div_dividend), .divisor(div_divisor),
        .quotient(quotient), .done(div_done)
    );

    ophid_filter #(.RESET_WORD(RESET_WORD)) filter (
        .clk(clk), .rst_n(rst_n),
        .cnt(cnt), .sign(sign), .ovr(ovr), .ki(ki_q),
        .live(live && state == RUN),
        .hold(state == IDLE),
        .load(load), .load_word(load_word),
        .word(word), .dac(dac), .zero_run(zero_run), .locked(filter_locked), .lol(filter_lol),
        .lost(filter_lost), .restart(filter_restart)
    );

    // A result with ovr and no count is a cycle whose charge phase filled the converter's
    // whole window, which only a missing fb edge gives in the closed loop.
    assign feedback_lost = live && state == RUN && ovr && cnt == 0;

    // Arithmetic of the trim
    logic [8:0]          target;
    logic signed [11:0]  count_error;
    logic [10:0]         error_size;
    logic [11:0]         quotient_code;
    logic [10:0]         a_sum, b_sum;
    logic [9:0]          a_spread;
    logic signed [11:0]  trim_difference;
    logic                recount;
    logic signed [13:0]  pair_error;
    logic [12:0]         pair_size;
    logic                ratio_found;
    logic [4:0]          ratio_pick;
    logic [2:0]          ki_pick;

    assign target        = {n_active, 4'd0};
    assign count_error   = $signed({3'd0, target}) - $signed({2'd0, count_value});
    assign error_size    = count_error < 0 ? 11'(-count_error) : 11'(count_error);
    assign quotient_code = quotient > 24'd2047 ? 12'd2047 : quotient[11:0];
    // Sums of the A and B counts, with the second A count in count_value
    assign a_sum           = 11'(count_a1) + 11'(count_value);
    assign b_sum           = 11'(count_b1) + 11'(count_b2);
    assign a_spread        = count_a1 > count_value ? count_a1 - count_value : count_value - count_a1;
    assign trim_difference = trim_kprop ? $signed({1'b0, a_sum}) - $signed({1'b0, b_sum})
                                        : $signed({1'b0, b_sum}) - $signed({1'b0, a_sum});
    // A spread of one count is the counter's own quantization, not a ring that moved.
    assign recount         = a_spread > 10'd1 && $signed({2'b00, a_spread, 4'd0}) > 16'(trim_difference);
    assign pair_error      = $signed({3'd0, target, 2'b00}) - $signed({3'd0, a_sum}) - $signed({3'd0, b_sum});
    assign pair_size       = pair_error < 0 ? 13'(-pair_error) : 13'(pair_error);

    // Band search and nominal presets
    logic               accept;
    logic [4:0]         kept;
    logic signed [11:0] fast_error, slow_error;
    logic [10:0]        fast_size, slow_size;
    logic [10:0]        slow_distance;
    logic               take_slow;
    logic [1:0]         direction;
    logic [17:0]        kdac_scaled;
    logic [WIDTH+7:0]   wake_step;
    logic signed [WIDTH+8:0] corrected;
    logic [WIDTH-1:0]   wake_word;

    assign accept        = count_value >= {1'b0, target};
    assign kept          = accept ? band_q : band_fast;
    assign fast_error    = $signed({3'd0, target}) - $signed({2'd0, count_fast});
    assign slow_error    = $signed({3'd0, target}) - $signed({2'd0, count_slow});
    assign fast_size     = fast_error < 0 ? 11'(-fast_error) : 11'(fast_error);
    assign slow_size     = slow_error < 0 ? 11'(-slow_error) : 11'(slow_error);
    assign slow_distance = slow_valid ? quotient_code[10:0] : 11'd2047;
    assign take_slow     = slow_valid && slow_distance < distance_fast;
    assign direction     = preset < $signed({2'b00, GUARD_LOW}) ? 2'b01 : 2'b10;
    assign preset_inside = preset < $signed({2'b00, GUARD_LOW}) ? $signed({2'b00, GUARD_LOW})
                         : preset > $signed({2'b00, GUARD_HIGH}) ? $signed({2'b00, GUARD_HIGH}) : preset;
    assign kdac_scaled   = 18'(trim_difference);
    assign wake_step     = (WIDTH+8)'(error_size) * (WIDTH+8)'(word_per_count);
    assign corrected     = count_error < 0 ? $signed({9'd0, word}) - $signed({1'b0, wake_step})
                                           : $signed({9'd0, word}) + $signed({1'b0, wake_step});
    assign wake_word     = corrected < 0 ? '0 : corrected[WIDTH+8:WIDTH] != 0 ? '1 : corrected[WIDTH-1:0];

    // Pick the smallest Ki shift whose m lies in 8..31, m = round(2^ki * 9/32 * Kdac count)
    logic [13:0] ratio_candidate [5];
    logic [4:0]  ratio_fits;

    for (genvar shift = 0; shift < 5; shift++) begin : candidates
        assign ratio_candidate[shift] = 14'(((18'(kdac_count) * 18'd9 << shift) + 18'd16) >> 5);
        assign ratio_fits[shift] = ratio_candidate[shift] >= 14'd8 && ratio_candidate[shift] <= 14'd31;
    end

    assign ratio_found = ratio_fits != 0;
    assign ki_pick     = ratio_fits[0] ? 3'd0 : ratio_fits[1] ? 3'd1 : ratio_fits[2] ? 3'd2
                       : ratio_fits[3] ? 3'd3 : 3'd4;
    assign ratio_pick  = ratio_candidate[ki_pick][4:0];

    // Slew window around the last locked word
    // 5% of frequency is 0.8 N counts of the 16-cycle wake count, at the stored word step per count.
    logic [31:0]      slew_product;
    logic [WIDTH-1:0] locked_distance;
    logic             near_locked;

    assign slew_product    = 32'(n_active) * 32'(word_per_count) * 32'd205;
    assign locked_distance = word > locked_word ? word - locked_word : locked_word - word;
    assign near_locked     = 32'(locked_distance) <= slew_product >> 8;

    // Sequence
    logic start_over;
    logic standby_request;
    assign start_over      = (recal && !override) || conf_n != n_active;
    assign standby_request = standby && state != IDLE && state != STANDBY && state != FAIL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= CLOSED ? RUN : IDLE;
            resume         <= IDLE;
            timer          <= '0;
            live           <= CLOSED;
            n_active       <= PRESET_N;
            band_q         <= PRESET_BAND;
            icp_q          <= PRESET_ICP;
            ratio_q        <= PRESET_RATIO;
            ki_q           <= PRESET_KI;
            pump_hold      <= HOLD_NONE;
            bit_index      <= '0;
            band_fast      <= '0;
            fast_valid     <= 1'b0;
            slow_valid     <= 1'b0;
            count_fast     <= '0;
            count_slow     <= '0;
            count_value    <= '0;
            count_a1       <= '0;
            count_b1       <= '0;
            count_b2       <= '0;
            trim_stage     <= '0;
            recounts       <= '0;
            trim_kprop     <= 1'b0;
            distance_fast  <= '0;
            preset         <= '0;
            step_dir       <= '0;
            refined        <= 1'b0;
            error_negative <= 1'b0;
            kdac_count     <= '0;
            word_per_count <= '0;
            trimmed        <= 1'b0;
            bias_done      <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            failures       <= '0;
            lock_timer     <= '0;
            lock_seen      <= 1'b0;
            wake_near      <= 1'b0;
            gate_open      <= 1'b0;
            slew_closed    <= 1'b0;
            locked_word    <= RESET_WORD;
            load           <= 1'b0;
            load_word      <= '0;
            div_start      <= 1'b0;
            div_dividend   <= '0;
            div_divisor    <= '0;
        end else begin
            live      <= state == RUN;
            load      <= 1'b0;
            div_start <= 1'b0;
            gate_open   <= gate_open && state == RUN;
            slew_closed <= slew_closed && state == RUN;

            // Take codes written in override mode
            if (codes_write) begin
                band_q    <= codes_data[4:0];
                icp_q     <= codes_data[10:5];
                ratio_q   <= codes_data[15:11];
                load      <= 1'b1;
                load_word <= {codes_data[26:16], NO_FRACTION};
                ki_q      <= codes_data[29:27];
            end

            if (!enable) begin
                state     <= IDLE;
                live      <= 1'b0;
                pump_hold <= HOLD_NONE;
                bias_done <= 1'b0;
                failures  <= '0;
                trimmed   <= 1'b0;
            end else if (standby_request) begin
                state     <= STANDBY;
                live      <= 1'b0;
                pump_hold <= HOLD_NONE;
                if (state == BIAS)
                    bias_done <= 1'b0;
            end else if (start_over && state != IDLE && state != BIAS && state != STANDBY && state != GATE
                         && state != CAL_START) begin
                live     <= 1'b0;
                failures <= '0;
                if (override) begin
                    n_active <= conf_n;
                    state    <= HOLD;
                    timer    <= TIMER_WIDTH'(SYNC_CYCLES);
                end else begin
                    pump_hold <= HOLD_NONE;
                    state     <= GATE;
                    timer     <= TIMER_WIDTH'(GATE_CYCLES - 1);
                end
            end else begin
                case (state)
                    IDLE: begin
                        if (BIAS_CYCLES != 0) begin
                            state <= BIAS;
                            timer <= TIMER_WIDTH'(BIAS_CYCLES - 1);
                        end else begin
                            bias_done <= 1'b1;
                            if (!override) begin
                                state <= CAL_START;
                            end else if (SYNC_CYCLES == 0) begin
                                state <= RUN;
                            end else begin
                                state <= HOLD;
                                timer <= TIMER_WIDTH'(SYNC_CYCLES - 1);
                            end
                        end
                    end

                    BIAS: if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        bias_done <= 1'b1;
                        if (!override) begin
                            state <= CAL_START;
                        end else if (SYNC_CYCLES == 0) begin
                            state <= RUN;
                        end else begin
                            state <= HOLD;
                            timer <= TIMER_WIDTH'(SYNC_CYCLES - 1);
                        end
                    end

                    GATE: if (timer != 0)
                        timer <= timer - 1'b1;
                    else
                        state <= CAL_START;

                    // Start the ring at mid-code for the band search
                    CAL_START: begin
                        n_active   <= conf_n;
                        band_q     <= 5'd16;
                        band_fast  <= '0;
                        bit_index  <= 3'd4;
                        fast_valid <= 1'b0;
                        slow_valid <= 1'b0;
                        step_dir   <= '0;
                        refined    <= 1'b0;
                        trimmed    <= 1'b0;
                        cal_done   <= 1'b0;
                        cal_fail   <= 1'b0;
                        lock_seen  <= 1'b0;
                        load       <= 1'b1;
                        load_word  <= {MID_CODE, NO_FRACTION};
                        resume     <= SEARCH;
                        state      <= RING_WAIT;
                        timer      <= TIMER_WIDTH'(RING_START_CYCLES - 1);
                    end

                    RING_WAIT: if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        state <= MEAS_SETTLE;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end

                    // Count ring cycles in the converter's cal mode, 32 reference cycles with the pump held
                    MEAS_SETTLE: if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        state <= MEAS_COUNT;
                        timer <= pump_hold != HOLD_NONE ? TIMER_WIDTH'(KPROP_COUNT_CYCLES - 1)
                                                        : TIMER_WIDTH'(COUNT_CYCLES - 1);
                    end
                    MEAS_COUNT: if (timer != 0)
                        timer <= timer - 1'b1;
                    else
                        state <= MEAS_READ;
                    MEAS_READ: begin
                        count_value <= cnt;
                        pump_hold   <= HOLD_NONE;
                        state       <= resume;
                    end

                    // Binary search, a higher band being slower
                    SEARCH: if (count_value == 0) begin
                        state <= FAIL;
                    end else begin
                        band_fast <= kept;
                        if (accept) begin
                            count_fast <= count_value;
                            fast_valid <= 1'b1;
                        end else if (bit_index == 0) begin
                            count_slow <= count_value;
                            slow_valid <= 1'b1;
                        end
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 1'b1;
                            band_q    <= kept | (5'd1 << (bit_index - 1'b1));
                            resume    <= SEARCH;
                            state     <= MEAS_SETTLE;
                            timer     <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        end else begin
                            state <= NEIGHBOUR;
                        end
                    end

                    // Count the neighbour that the search left uncounted
                    NEIGHBOUR: if (!fast_valid) begin
                        band_q <= band_fast;
                        resume <= NEIGHBOUR_READ;
                        state  <= MEAS_SETTLE;
                        timer  <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end else if (!slow_valid && band_fast != 5'd31) begin
                        band_q <= band_fast + 1'b1;
                        resume <= NEIGHBOUR_READ;
                        state  <= MEAS_SETTLE;
                        timer  <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        state <= PRESET_FAST;
                    end
                    NEIGHBOUR_READ: begin
                        if (band_q == band_fast && !fast_valid) begin
                            count_fast <= count_value;
                            fast_valid <= 1'b1;
                        end else begin
                            count_slow <= count_value;
                            slow_valid <= 1'b1;
                        end
                        if (count_value == 0)
                            state <= FAIL;
                        else
                            state <= NEIGHBOUR;
                    end

                    // Presets of both bands from the nominal gain
                    PRESET_FAST: begin
                        div_start    <= 1'b1;
                        div_dividend <= 24'(fast_size) * 24'(NOMINAL_SPAN);
                        div_divisor  <= 16'(count_fast);
                        resume       <= PRESET_SLOW;
                        state        <= DIVIDE;
                    end
                    PRESET_SLOW: begin
                        distance_fast <= quotient_code[10:0];
                        if (slow_valid) begin
                            div_start    <= 1'b1;
                            div_dividend <= 24'(slow_size) * 24'(NOMINAL_SPAN);
                            div_divisor  <= 16'(count_slow);
                            resume       <= CHOOSE;
                            state        <= DIVIDE;
                        end else begin
                            state <= CHOOSE;
                        end
                    end
                    CHOOSE: begin
                        if (take_slow) begin
                            band_q <= band_fast + 1'b1;
                            if (slow_error < 0)
                                preset <= $signed({2'b00, MID_CODE}) - $signed({2'b00, slow_distance});
                            else
                                preset <= $signed({2'b00, MID_CODE}) + $signed({2'b00, slow_distance});
                        end else begin
                            band_q <= band_fast;
                            if (fast_error < 0)
                                preset <= $signed({2'b00, MID_CODE}) - $signed({2'b00, distance_fast});
                            else
                                preset <= $signed({2'b00, MID_CODE}) + $signed({2'b00, distance_fast});
                        end
                        state <= GUARD;
                    end

                    // Step band while the measured preset lies outside the guard window
                    // A nominal preset outside it is first measured from the nearer guard edge,
                    // because the nominal tuning range can be far from the band's real one.
                    GUARD: if (refined && (preset < $signed({2'b00, GUARD_LOW}) || preset > $signed({2'b00, GUARD_HIGH}))) begin
                        if ((step_dir != 0 && step_dir != direction)
                            || (direction == 2'b01 && band_q == 5'd31)
                            || (direction == 2'b10 && band_q == 5'd0)) begin
                            state <= FAIL;
                        end else begin
                            step_dir  <= direction;
                            band_q    <= direction == 2'b01 ? band_q + 1'b1 : band_q - 1'b1;
                            refined   <= 1'b0;
                            load      <= 1'b1;
                            load_word <= {MID_CODE, NO_FRACTION};
                            resume    <= STEP;
                            state     <= MEAS_SETTLE;
                            timer     <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        end
                    end else if (!refined) begin
                        preset     <= preset_inside;
                        load       <= 1'b1;
                        load_word  <= {11'(preset_inside) - 11'(TRIM_SPAN), NO_FRACTION};
                        trim_kprop <= 1'b0;
                        trim_stage <= '0;
                        recounts   <= '0;
                        resume     <= TRIM_NEXT;
                        state      <= MEAS_SETTLE;
                        timer      <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        load       <= 1'b1;
                        load_word  <= {11'(preset), NO_FRACTION};
                        pump_hold  <= HOLD_UP;
                        trim_kprop <= 1'b1;
                        trim_stage <= '0;
                        recounts   <= '0;
                        resume     <= TRIM_NEXT;
                        state      <= MEAS_SETTLE;
                        timer      <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end

                    STEP: if (count_value == 0) begin
                        state <= FAIL;
                    end else begin
                        div_start    <= 1'b1;
                        div_dividend <= 24'(error_size) * 24'(NOMINAL_SPAN);
                        div_divisor  <= 16'(count_value);
                        resume       <= STEP_DONE;
                        state        <= DIVIDE;
                    end
                    STEP_DONE: begin
                        if (count_error < 0)
                            preset <= $signed({2'b00, MID_CODE}) - $signed({1'b0, quotient_code});
                        else
                            preset <= $signed({2'b00, MID_CODE}) + $signed({1'b0, quotient_code});
                        state <= GUARD;
                    end

                    // Trim counts in the order A, B, B, A
                    // Kdac counts the preset - 128 (A) and + 128 (B), Kprop the pump's up (A) and dn (B)
                    // held on at a small code with the word at the preset.
                    TRIM_NEXT: begin
                        case (trim_stage)
                            2'd0:    count_a1 <= count_value;
                            2'd1:    count_b1 <= count_value;
                            2'd2:    count_b2 <= count_value;
                            default: ;
                        endcase
                        trim_stage <= trim_stage + 1'b1;
                        if (trim_stage == 2'd3) begin
                            state <= TRIM_CHECK;
                        end else begin
                            if (trim_kprop) begin
                                if (trim_stage == 2'd2)
                                    pump_hold <= HOLD_UP;
                                else
                                    pump_hold <= HOLD_DN;
                            end else begin
                                load      <= 1'b1;
                                load_word <= trim_stage == 2'd2 ? {11'(preset) - 11'(TRIM_SPAN), NO_FRACTION}
                                                                : {11'(preset) + 11'(TRIM_SPAN), NO_FRACTION};
                            end
                            resume <= TRIM_NEXT;
                            state  <= MEAS_SETTLE;
                            timer  <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        end
                    end

                    // Count again when the ring moved between the two A counts
                    TRIM_CHECK: if (!recount) begin
                        if (trim_kprop)
                            state <= ICP_DIVIDE;
                        else
                            state <= CORRECT;
                    end else if (recounts == 2'd3) begin
                        state <= FAIL;
                    end else begin
                        recounts   <= recounts + 1'b1;
                        trim_stage <= '0;
                        if (trim_kprop) begin
                            pump_hold <= HOLD_UP;
                        end else begin
                            load      <= 1'b1;
                            load_word <= {11'(preset) - 11'(TRIM_SPAN), NO_FRACTION};
                        end
                        resume <= TRIM_NEXT;
                        state  <= MEAS_SETTLE;
                        timer  <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end

                    // Kdac over 2 x 16 cycles, and the preset moved to 16 N
                    CORRECT: begin
                        // A Kdac count outside 1/80 to 1/5 of 16 N over 256 codes fails the part
                        if (trim_difference <= 0 || kdac_scaled * 18'd40 < 18'(target)
                            || kdac_scaled * 18'd5 > 18'({target, 1'b0})) begin
                            state <= FAIL;
                        end else begin
                            kdac_count     <= 10'(trim_difference);
                            error_negative <= pair_error < 0;
                            div_start      <= 1'b1;
                            div_dividend   <= 24'({pair_size, 7'd0}) + 24'(trim_difference[11:1]);
                            div_divisor    <= 16'(trim_difference);
                            resume         <= CORRECTED;
                            state          <= DIVIDE;
                        end
                    end
                    CORRECTED: begin
                        if (error_negative)
                            preset <= preset - $signed({1'b0, quotient_code});
                        else
                            preset <= preset + $signed({1'b0, quotient_code});
                        refined <= 1'b1;
                        state   <= GUARD;
                    end

                    // Kprop over 2 x 32 cycles, inside its expected range
                    ICP_DIVIDE: if (trim_difference < $signed({2'b00, KPROP_MIN})
                                    || trim_difference > $signed({2'b00, KPROP_MAX})) begin
                        state <= FAIL;
                    end else begin
                        div_start    <= 1'b1;
                        div_dividend <= 24'({n_active, 10'd0}) + 24'(trim_difference * 5);
                        div_divisor  <= 16'(trim_difference * 10);
                        resume       <= RATIO_PICK;
                        state        <= DIVIDE;
                    end

                    // icp = 0.2 N 512 / Kprop count of 2 x 32 cycles, then m and Ki from Kdac
                    RATIO_PICK: if (quotient == 0 || quotient > 24'd63 || !ratio_found) begin
                        state <= FAIL;
                    end else begin
                        icp_q        <= quotient[5:0];
                        ratio_q      <= ratio_pick;
                        ki_q         <= ki_pick;
                        div_start    <= 1'b1;
                        div_dividend <= 24'(512 << FRACTION) + 24'(kdac_count[9:1]);
                        div_divisor  <= 16'(kdac_count);
                        resume       <= TRIM_DONE;
                        state        <= DIVIDE;
                    end

                    // Keep word LSBs per count for the wake, then close at the preset
                    TRIM_DONE: begin
                        word_per_count <= quotient[FRACTION+7:0];
                        trimmed        <= 1'b1;
                        load           <= 1'b1;
                        load_word      <= {11'(preset), NO_FRACTION};
                        wake_near      <= 1'b0;
                        if (SYNC_CYCLES == 0) begin
                            state <= RUN;
                        end else begin
                            state <= HOLD;
                            timer <= TIMER_WIDTH'(SYNC_CYCLES - 1);
                        end
                    end

                    DIVIDE: if (div_done)
                        state <= resume;

                    // Divider phase reset, then close the loop
                    HOLD: begin
                        lock_timer <= '0;
                        lock_seen  <= 1'b0;
                        if (timer != 0)
                            timer <= timer - 1'b1;
                        else
                            state <= RUN;
                    end

                    RUN: if (!override) begin
                        if (lock_timer != LOCK_TIMEOUT)
                            lock_timer <= lock_timer + 1'b1;
                        if (filter_locked) begin
                            wake_near   <= 1'b0;
                            lock_seen   <= 1'b1;
                            cal_done    <= 1'b1;
                            failures    <= '0;
                            gate_open   <= 1'b1;
                            slew_closed <= 1'b0;
                            locked_word <= word;
                        end
                        if (wake_near && zero_run >= 7'd8)
                            gate_open <= 1'b1;

                        // Keep the gate open in a slew only near the last locked word
                        if (!filter_locked && gate_open && gate_age == GATE_MIN_OPEN && !near_locked) begin
                            gate_open   <= 1'b0;
                            slew_closed <= 1'b1;
                        end
                        if (slew_closed && quiet_run >= QUIET_CYCLES && near_locked)
                            gate_open <= 1'b1;

                        // Recalibrate on lost feedback, a slew that cannot end, or no lock after
                        // closing, and stop after three failures in a row
                        if (feedback_lost || filter_restart || (!lock_seen && lock_timer == LOCK_TIMEOUT)) begin
                            live      <= 1'b0;
                            gate_open <= 1'b0;
                            if (failures == 2'd2) begin
                                state    <= FAIL;
                                failures <= 2'd3;
                            end else begin
                                failures <= failures + 1'b1;
                                state    <= GATE;
                                timer    <= TIMER_WIDTH'(GATE_CYCLES - 1);
                            end
                        end
                    end

                    // Wake at the held codes, or calibrate in full after an aborted calibration
                    STANDBY: if (!standby) begin
                        if (!bias_done) begin
                            state <= BIAS;
                            timer <= TIMER_WIDTH'(BIAS_CYCLES > 0 ? BIAS_CYCLES - 1 : 0);
                        end else if (override) begin
                            state <= HOLD;
                            timer <= TIMER_WIDTH'(SYNC_CYCLES);
                        end else if (!trimmed || conf_n != n_active) begin
                            state <= CAL_START;
                        end else begin
                            resume <= WAKE_CORRECT;
                            state  <= RING_WAIT;
                            timer  <= TIMER_WIDTH'(RING_START_CYCLES - 1);
                        end
                    end

                    // Correct the word with the stored Kdac
                    WAKE_CORRECT: if (count_value == 0) begin
                        state <= FAIL;
                    end else begin
                        wake_near <= error_size * 50 <= 16'(target);
                        load      <= 1'b1;
                        load_word <= wake_word;
                        if (SYNC_CYCLES == 0) begin
                            state <= RUN;
                        end else begin
                            state <= HOLD;
                            timer <= TIMER_WIDTH'(SYNC_CYCLES - 1);
                        end
                    end

                    FAIL: cal_fail <= 1'b1;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Gate timers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_age  <= '0;
            quiet_run <= '0;
        end else begin
            if (!gate_open)
                gate_age <= '0;
            else if (gate_age != GATE_MIN_OPEN)
                gate_age <= gate_age + 1'b1;

            if (!slew_closed || !live || ovr || cnt != 0)
                quiet_run <= '0;
            else if (quiet_run != QUIET_CYCLES)
                quiet_run <= quiet_run + 1'b1;
        end
    end

    // Output divider select, gated for three reference cycles either side of a change
    // Three cycles cover four output cycles at the slowest output (600 MHz / 8).
    logic [1:0] sel_q;
    logic [2:0] post_timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_q      <= PRESET_POST;
            post_timer <= '0;
        end else if (post_timer != 0) begin
            post_timer <= post_timer - 1'b1;
            if (post_timer == 3'd4)
                sel_q <= conf_post;
        end else if (conf_post != sel_q && (!gate_open || gate_age == GATE_MIN_OPEN)) begin
            // A gate that has just opened stays open for its minimum first, to avoid a runt
            post_timer <= 3'd6;
        end
    end

    // Codes and control
    logic measuring;
    logic ring_off;
    assign measuring = state == MEAS_SETTLE || state == MEAS_COUNT || state == MEAS_READ;
    assign ring_off  = state == IDLE || state == BIAS || state == STANDBY || state == FAIL;

    assign band  = band_q;
    assign icp   = pump_hold != HOLD_NONE ? HOLD_CODE : icp_q;
    assign ratio = ratio_q;
    assign n     = n_active;
    assign sel   = sel_q;

    assign bias_en = state != IDLE;
    assign gm_fast = state == BIAS;
    assign ring_en = !ring_off;
    assign cal     = state == MEAS_SETTLE || state == MEAS_COUNT;
    assign sync    = state != RUN;
    assign pfd_clr = state != RUN;
    assign t2d_clr = state != RUN && state != MEAS_COUNT && state != MEAS_READ;
    assign hold_up = (measuring && pump_hold == HOLD_UP) || (PUMP_HOLD > 0 && state == HOLD);
    assign hold_dn = (measuring && pump_hold == HOLD_DN) || (PUMP_HOLD < 0 && state == HOLD);
    assign oe      = out_en && state == RUN && post_timer == 0 && (override || gate_open);

    assign locked = filter_locked;
    assign lol    = filter_lol;

endmodule
