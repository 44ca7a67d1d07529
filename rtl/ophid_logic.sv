// OPHID loop logic

module ophid_logic #(
    parameter int unsigned BIAS_CYCLES = 0,
    parameter int unsigned SYNC_CYCLES = 16,
    parameter bit CLOSED = 1'b0,
    parameter int PUMP_HOLD = 0
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [9:0]  cnt,
    input  logic        sign,
    input  logic        ovr,

    input  logic        enable,
    input  logic        out_en,
    input  logic [4:0]  band_preset,
    input  logic [5:0]  icp_preset,
    input  logic [4:0]  ratio_preset,
    input  logic [10:0] integ_preset,
    input  logic [4:0]  n_preset,
    input  logic [1:0]  post,
    input  logic [2:0]  ki,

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
    output logic [16:0] word
);

    localparam logic [16:0] WORD_MIN = 17'(64 << 6);
    localparam logic [16:0] WORD_MAX = 17'(1983 << 6);
    localparam int unsigned WAIT_CYCLES = BIAS_CYCLES > SYNC_CYCLES ? BIAS_CYCLES : SYNC_CYCLES;
    localparam int unsigned HOLD_WIDTH = WAIT_CYCLES > 1 ? $clog2(WAIT_CYCLES + 1) : 1;
    localparam logic [2:0] GEAR_FLOOR = 3'd5;

    typedef enum logic [1:0] {IDLE, BIAS, HOLD, RUN} state_t;

    state_t                state;
    logic [HOLD_WIDTH-1:0] hold_count;
    logic                  live;
    logic                  loaded;
    logic [16:0]           word_q;
    logic [5:0]            accum;
    logic [10:0]           dac_q;
    logic [6:0]            zero_run;
    logic [3:0]            ovr_run;
    logic [6:0]            clamp_run;
    logic [2:0]            gear;
    logic                  zero_seen;
    logic                  zero_sign;

    function automatic logic [16:0] clamp_word(input logic signed [18:0] value);
        if (value < $signed({2'b00, WORD_MIN}))
            return WORD_MIN;
        else if (value > $signed({2'b00, WORD_MAX}))
            return WORD_MAX;
        else
            return value[16:0];
    endfunction

    // Codes and control
    assign band  = band_preset;
    assign icp   = icp_preset;
    assign ratio = ratio_preset;
    assign n     = n_preset;
    assign sel   = post;
    assign cal   = 1'b0;

    assign bias_en = state != IDLE;
    assign ring_en = state == HOLD || state == RUN;
    assign gm_fast = state == BIAS;
    assign sync    = state != RUN;
    assign pfd_clr = state != RUN;
    assign t2d_clr = state != RUN;
    assign oe      = out_en && state == RUN;

    // Pump holds for the gain trim
    // Only the PUMP_HOLD test setting drives them for now, and only while the
    // ring runs with the loop open.
    assign hold_up = PUMP_HOLD > 0 && state == HOLD;
    assign hold_dn = PUMP_HOLD < 0 && state == HOLD;

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= CLOSED ? RUN : IDLE;
            hold_count <= '0;
            live       <= CLOSED;
        end else begin
            live <= state == RUN && enable;
            case (state)
                IDLE: if (enable) begin
                    if (BIAS_CYCLES != 0) begin
                        state      <= BIAS;
                        hold_count <= HOLD_WIDTH'(BIAS_CYCLES - 1);
                    end else if (SYNC_CYCLES == 0) begin
                        state <= RUN;
                    end else begin
                        state      <= HOLD;
                        hold_count <= HOLD_WIDTH'(SYNC_CYCLES - 1);
                    end
                end
                BIAS: if (!enable) begin
                    state <= IDLE;
                end else if (hold_count != 0) begin
                    hold_count <= hold_count - 1'b1;
                end else if (SYNC_CYCLES == 0) begin
                    state <= RUN;
                end else begin
                    state      <= HOLD;
                    hold_count <= HOLD_WIDTH'(SYNC_CYCLES - 1);
                end
                HOLD: if (!enable) begin
                    state <= IDLE;
                end else if (hold_count == 0) begin
                    state <= RUN;
                end else begin
                    hold_count <= hold_count - 1'b1;
                end
                default: if (!enable) state <= IDLE;
            endcase
        end
    end

    // Filter increment in fraction LSBs
    logic [2:0]          magnitude;
    logic [6:0]          d_step;
    logic [13:0]         step;
    logic signed [18:0]  increment;
    logic [16:0]         word_now;
    logic [16:0]         word_next;
    logic [6:0]          sum;

    assign magnitude = ovr || cnt > 10'd7 ? 3'd7 : cnt[2:0];
    assign d_step    = 7'd64 >> gear;
    assign step      = 14'(magnitude * (16 << ki)) + 14'(d_step);
    assign increment = sign ? 19'(step) : -19'(step);

    // Word and delta-sigma
    // The preset shows through until the first edge after reset, so the
    // registers can reset to constants and still start from integ.
    assign word_now  = loaded ? word_q : clamp_word({2'd0, integ_preset, 6'd0});
    assign word_next = live ? clamp_word($signed({2'b00, word_now}) + increment) : word_now;
    assign sum       = {1'b0, accum} + {1'b0, word_next[5:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loaded <= 1'b0;
            word_q <= '0;
            accum  <= '0;
            dac_q  <= '0;
        end else if (state == IDLE && !enable) begin
            loaded <= 1'b0;
            accum  <= '0;
        end else begin
            loaded <= 1'b1;
            word_q <= word_next;
            accum  <= sum[5:0];
            dac_q  <= word_next[16:6] + 11'(sum[6]);
        end
    end

    assign word = word_now;
    assign dac  = loaded ? dac_q : word_now[16:6];

    // Gear of the count-0 step
    // The step of a result is the d held before it. Any reset of d also
    // forgets the last count-0 sign, so the next count-0 result cannot halve d.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear      <= '0;
            zero_seen <= 1'b0;
            zero_sign <= 1'b0;
        end else if (!live || ovr || magnitude >= 3'd2) begin
            gear      <= '0;
            zero_seen <= 1'b0;
        end else if (magnitude == 0) begin
            zero_seen <= 1'b1;
            zero_sign <= sign;
            if (zero_seen && sign != zero_sign && gear != GEAR_FLOOR)
                gear <= gear + 1'b1;
        end
    end

    // Lock and loss of lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zero_run  <= '0;
            ovr_run   <= '0;
            clamp_run <= '0;
            locked    <= 1'b0;
            lol       <= 1'b0;
        end else if (!live) begin
            zero_run  <= '0;
            ovr_run   <= '0;
            clamp_run <= '0;
            locked    <= 1'b0;
            lol       <= 1'b0;
        end else begin
            if (ovr || cnt != 0)
                zero_run <= '0;
            else if (zero_run != 7'd64)
                zero_run <= zero_run + 1'b1;

            if (!ovr)
                ovr_run <= '0;
            else if (ovr_run != 4'd8)
                ovr_run <= ovr_run + 1'b1;

            if (word_now != WORD_MIN && word_now != WORD_MAX)
                clamp_run <= '0;
            else if (clamp_run != 7'd64)
                clamp_run <= clamp_run + 1'b1;

            if (ovr || lol)
                locked <= 1'b0;
            else if (zero_run == 7'd63 && cnt == 0)
                locked <= 1'b1;

            if ((ovr && ovr_run == 4'd7) || clamp_run == 7'd63 && (word_now == WORD_MIN || word_now == WORD_MAX))
                lol <= 1'b1;
        end
    end

endmodule
