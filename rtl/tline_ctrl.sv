// welkin-tline control logic

module tline_ctrl (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic       hold,
    output logic       div_rstb,
    output logic       bias_en,
    output logic       lock,
    output logic       cal_fail
);

    // states, as read in status
    localparam logic [2:0] RESET   = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] PICK    = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;
    localparam logic [2:0] STOPPED = 3'd6;

    // lengths in ref cycles
    localparam int SETTLE_CYCLES = 128;
    localparam int BIT_SETTLE    = 8;
    localparam int WINDOW        = 256;
    localparam int TRACK_LIMIT   = 512;
    localparam int QUALIFY       = 256;
    localparam int PICK_LIMIT    = 3;
    localparam logic [3:0] START_CODE = 4'd8;

    // register addresses
    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_MANUAL = 3'd1;
    localparam logic [2:0] ADDR_STATUS = 3'd2;
    localparam logic [2:0] ADDR_BAND   = 3'd3;
    localparam logic [2:0] ADDR_COUNT  = 3'd4;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge \ref  or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // div_clk edge counter, Gray coded in its own domain
    // div_rstb comes from a ref flop and div_clk is stopped while it is low, so its release is safe.
    logic [9:0] div_binary;
    logic [9:0] div_gray;
    logic [9:0] div_binary_next;

    assign div_binary_next = div_binary + 10'd1;

    always_ff @(posedge div_clk or negedge div_rstb)
        if (!div_rstb) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end

    // sample the Gray count into ref through two flops
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] div_seen;
    logic [9:0] div_previous;

    always_ff @(posedge \ref  or negedge reset_n)
        if (!reset_n) begin
            gray_meta    <= '0;
            gray_sync    <= '0;
            div_previous <= '0;
        end else begin
            gray_meta    <= div_gray;
            gray_sync    <= gray_meta;
            div_previous <= div_seen;
        end

    function automatic logic [9:0] binary_of(input logic [9:0] gray);
        binary_of[9] = gray[9];
        for (int index = 8; index >= 0; index--)
            binary_of[index] = binary_of[index + 1] ^ gray[index];
    endfunction

    assign div_seen = binary_of(gray_sync);

    // edges seen this cycle less the one ref edge
    logic [9:0]        div_step;
    logic signed [3:0] drift_next;
    logic signed [3:0] drift;
    logic              drift_broken;

    assign div_step     = div_seen - div_previous;
    assign drift_next   = drift + $signed({2'b00, div_step[1:0]}) - 4'sd1;
    assign drift_broken = (div_step > 10'd3) || (drift_next >= 4'sd2) || (drift_next <= -4'sd2);

    // registers as written
    logic       ctrl_en;
    logic       ctrl_auto_relock;
    logic       ctrl_manual;
    logic [3:0] band_manual;

    always_ff @(posedge \ref  or negedge reset_n)
        if (!reset_n) begin
            ctrl_en          <= 1'b1;
            ctrl_auto_relock <= 1'b1;
            ctrl_manual      <= 1'b0;
            band_manual      <= START_CODE;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    ctrl_en          <= reg_wdata[0];
                    ctrl_auto_relock <= reg_wdata[1];
                    ctrl_manual      <= reg_wdata[2];
                end
                ADDR_MANUAL: band_manual <= reg_wdata[3:0];
                default: ;
            endcase
        end

    // sequencer
    logic [2:0]  state;
    logic [9:0]  timer;
    logic [8:0]  qualify;
    logic [1:0]  bit_index;
    logic        pick_second;
    logic [3:0]  code;
    logic [3:0]  candidate;
    logic [8:0]  candidate_count;
    logic [9:0]  window_start;
    logic [8:0]  last_count;
    logic        use_auto_relock;
    logic        use_manual;
    logic [3:0]  use_band;
    logic        fail;
    logic        searching;

    // window count, saturated to 9 bits
    // Outside SEARCH and PICK nothing reads the count, so the sampled count is masked off there
    // and the subtractor and the pick's comparisons hold still instead of toggling every cycle.
    logic       counting;
    logic [9:0] window_span;
    logic [8:0] window_count;

    assign counting     = (state == SEARCH) || (state == PICK);
    assign window_span  = (div_seen & {10{counting}}) - window_start;
    assign window_count = window_span[9] ? 9'h1ff : window_span[8:0];

    function automatic logic [8:0] distance(input logic [8:0] count);
        distance = (count >= 9'd256) ? count - 9'd256 : 9'd256 - count;
    endfunction

    // the nearer of the candidate and the code just counted
    logic [3:0] pick_code;
    logic [8:0] pick_distance;

    always_comb
        if (distance(window_count) < distance(candidate_count)) begin
            pick_code     = code;
            pick_distance = distance(window_count);
        end else begin
            pick_code     = candidate;
            pick_distance = distance(candidate_count);
        end

    assign searching = (state == SETTLE) || (state == SEARCH) || (state == PICK);

    always_ff @(posedge \ref  or negedge reset_n)
        if (!reset_n) begin
            state           <= RESET;
            timer           <= '0;
            qualify         <= '0;
            bit_index       <= 2'd3;
            pick_second     <= 1'b0;
            code            <= START_CODE;
            candidate       <= '0;
            candidate_count <= '0;
            window_start    <= '0;
            last_count      <= '0;
            drift           <= '0;
            use_auto_relock <= 1'b1;
            use_manual      <= 1'b0;
            use_band        <= START_CODE;
            fail            <= 1'b0;
        end else if (!ctrl_en && !searching) begin
            state <= RESET;
            timer <= '0;
            code  <= START_CODE;
            fail  <= 1'b0;
        end else begin
            // hold the timer in LOCKED, where nothing reads it; leaving LOCKED clears it
            if (state != LOCKED)
                timer <= timer + 10'd1;
            drift <= drift_next;

            case (state)
                RESET: begin
                    // settings take effect here
                    use_auto_relock <= ctrl_auto_relock;
                    use_manual      <= ctrl_manual;
                    use_band        <= band_manual;
                    fail            <= 1'b0;
                    code            <= ctrl_manual ? band_manual : START_CODE;
                    timer           <= '0;
                    state           <= SETTLE;
                end

                SETTLE:
                    if (timer == SETTLE_CYCLES - 1) begin
                        timer <= '0;
                        if (use_manual) begin
                            code    <= use_band;
                            drift   <= '0;
                            qualify <= '0;
                            state   <= TRACK;
                        end else begin
                            code            <= START_CODE;
                            bit_index       <= 2'd3;
                            candidate       <= '0;
                            candidate_count <= '0;
                            state           <= SEARCH;
                        end
                    end

                // one bit: settle, then count over the window
                SEARCH: begin
                    if (timer == BIT_SETTLE - 1)
                        window_start <= div_seen;
                    if (timer == BIT_SETTLE + WINDOW - 1) begin
                        timer      <= '0;
                        last_count <= window_count;
                        if (window_count > 9'd256) begin
                            candidate       <= code;
                            candidate_count <= window_count;
                        end else begin
                            code[bit_index] <= 1'b0;
                        end

                        if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            code[bit_index - 2'd1] <= 1'b1;
                        end else begin
                            state       <= PICK;
                            pick_second <= 1'b0;
                            if (window_count > 9'd256)
                                code <= (code == 4'd15) ? code : code + 4'd1;
                            else
                                code <= candidate + ((candidate == 4'd0) ? 4'd0 : 4'd1);
                        end
                    end
                end

                // count the neighbour one code up, or codes 0 and 1
                PICK: begin
                    if (timer == BIT_SETTLE - 1)
                        window_start <= div_seen;
                    if (code == candidate && candidate == 4'd15) begin
                        timer <= '0;
                        drift <= '0;
                        qualify <= '0;
                        if (distance(candidate_count) > PICK_LIMIT) begin
                            fail  <= 1'b1;
                            state <= STOPPED;
                        end else begin
                            state <= TRACK;
                        end
                    end else if (timer == BIT_SETTLE + WINDOW - 1) begin
                        timer      <= '0;
                        last_count <= window_count;
                        if (code == 4'd0 && !pick_second) begin
                            pick_second     <= 1'b1;
                            candidate       <= 4'd0;
                            candidate_count <= window_count;
                            code            <= 4'd1;
                        end else if (window_count >= candidate_count) begin
                            // A slower code that counts no fewer edges means the oscillator did not follow
                            // the bank during the windows (held by a fault, or released in them), so search again.
                            // With en low it stops instead, so that RESET follows as after any search.
                            fail <= 1'b1;
                            if (use_auto_relock && ctrl_en) begin
                                code  <= START_CODE;
                                state <= SETTLE;
                            end else begin
                                state <= STOPPED;
                            end
                        end else begin
                            code    <= pick_code;
                            drift   <= '0;
                            qualify <= '0;
                            if (pick_distance > PICK_LIMIT) begin
                                fail  <= 1'b1;
                                state <= STOPPED;
                            end else begin
                                state <= TRACK;
                            end
                        end
                    end
                end

                // qualify lock on the accumulated edge difference
                // A time-out with auto_relock searches again, because the band may have been
                // chosen while a fault held the oscillator off.
                TRACK:
                    if (!drift_broken && qualify == QUALIFY - 1) begin
                        fail  <= 1'b0;
                        state <= LOCKED;
                    end else if (timer == TRACK_LIMIT - 1) begin
                        fail  <= 1'b1;
                        timer <= '0;
                        if (use_auto_relock) begin
                            code  <= START_CODE;
                            state <= SETTLE;
                        end else begin
                            state <= STOPPED;
                        end
                    end else if (drift_broken) begin
                        drift   <= '0;
                        qualify <= '0;
                    end else begin
                        qualify <= qualify + 9'd1;
                    end

                LOCKED:
                    if (drift_broken) begin
                        timer   <= '0;
                        drift   <= '0;
                        qualify <= '0;
                        if (use_auto_relock) begin
                            code  <= START_CODE;
                            state <= SETTLE;
                        end else begin
                            state <= TRACK;
                        end
                    end

                STOPPED:
                    timer <= '0;

                default:
                    state <= RESET;
            endcase
        end

    // outputs from flops, one cycle after the state
    // div_rstb resets the div_clk counter asynchronously, so it must never glitch.
    always_ff @(posedge \ref  or negedge reset_n)
        if (!reset_n) begin
            hold     <= 1'b1;
            div_rstb <= 1'b0;
            bias_en  <= 1'b0;
            lock     <= 1'b0;
        end else begin
            hold     <= !((state == TRACK) || (state == LOCKED));
            div_rstb <= (state != RESET);
            bias_en  <= (state != RESET);
            lock     <= (state == LOCKED);
        end

    assign band     = code;
    assign cal_fail = fail;

    // register read
    logic [7:0] count_read;

    assign count_read = last_count[8:1];

    always_comb
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {5'b0, ctrl_manual, ctrl_auto_relock, ctrl_en};
            ADDR_MANUAL: reg_rdata = {4'b0, band_manual};
            ADDR_STATUS: reg_rdata = {3'b0, state, cal_fail, lock};
            ADDR_BAND:   reg_rdata = {4'b0, code};
            ADDR_COUNT:  reg_rdata = count_read;
            default:     reg_rdata = 8'h00;
        endcase

endmodule
