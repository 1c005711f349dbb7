// Training sequencer

module tx_train (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        mode,
    input  logic        level_side,
    input  logic        train_request,
    input  logic        walk_start,
    input  logic        walk_step,
    input  logic        walk_stop,
    input  logic [67:0] long_preset,
    input  logic [67:0] short_preset,
    input  logic [11:0] term_target,
    input  logic [7:0]  settle_cycles,
    input  logic [7:0]  ladder_settle_cycles,
    input  logic [15:0] term_limit,
    input  logic [15:0] preset_limit,
    input  logic [15:0] trim_limit,
    input  logic        cmp_decision,

    output logic [67:0] codes,
    output logic [3:0]  term_code,
    output logic        cal_en,
    output logic [1:0]  cal_isink,
    output logic        cal_side,
    output logic [5:0]  cal_coarse,
    output logic [4:0]  cal_fine,
    output logic        cmp_clk,
    output logic        hold,
    output logic [1:0]  hold_symbol,
    output logic [15:0] status,
    output logic [7:0]  walk_position
);

    // Field offsets in a 34-bit plane, LSB plane above MSB plane
    localparam int MAIN_FINE  = 15;
    localparam int DUMP_UNITS = 30;
    localparam int LSB        = 34;

    localparam logic [1:0]  ISINK_OFF   = 2'd0;
    localparam logic [1:0]  ISINK_TEST  = 2'd2;
    localparam logic [3:0]  TERM_RESET  = 4'd8;
    localparam logic [10:0] LADDER_TOP  = 11'h7ff;
    localparam logic [4:0]  FINE_TOP    = 5'd31;
    localparam int          TICK_BITS   = 10;

    // Termination readings: txp at symbol 3 and txn at symbol 0, where each carries the small current
    localparam logic [1:0]  SYMBOL_P    = 2'd3;
    localparam logic [1:0]  SYMBOL_N    = 2'd0;

    // The two MSB steps of a live driver sum to about 500 ladder codes or more. Four levels closer than
    // this are a dead driver or MSB plane, which the trim must not call done.
    localparam logic [15:0] LEVEL_STEP_MIN = 16'd32;

    // A comparison takes 24 cycles with cmp_clk high for the first two. The other 22 cycles (176 ns)
    // let the comparator's kickback settle on the ladder side, whose time constant is near 18 ns.
    localparam logic [4:0]  COMPARE_LAST = 5'd23;

    typedef enum logic [3:0] {
        IDLE,
        TERM_READ,
        TERM_EVAL,
        PRESET_LOAD,
        PRESET_SETTLE,
        TRIM_READ,
        TRIM_EVAL
    } step_t;

    typedef enum logic [1:0] {
        READ_IDLE,
        READ_SETTLE,
        READ_COMPARE,
        READ_DONE
    } read_t;

    step_t       step;
    read_t       read_state;

    // Reading engine
    logic        read_start;
    logic        read_abort;
    logic [7:0]  read_wait;
    logic [3:0]  read_bit;
    logic [10:0] read_code;
    logic [4:0]  read_phase;
    logic [3:0]  read_count;
    logic [4:0]  read_ones;
    logic [10:0] trial;
    logic [4:0]  ones_total;
    logic        read_done;
    logic        read_valid;
    logic        read_under;
    logic        read_over;
    logic [10:0] decided_code;
    logic [10:0] ladder_code;

    assign trial        = read_code | (11'd1 << read_bit);
    assign ones_total   = read_ones + {4'd0, cmp_decision};
    assign decided_code = ones_total > 5'd8 ? trial : read_code;
    assign read_done    = read_state == READ_DONE;
    assign read_under   = read_code == 11'd0;
    assign read_over    = read_code == LADDER_TOP;
    assign read_valid   = !read_under && !read_over;

    // Ladder code from a flip-flop, so the ladder never sees a glitch between trials
    assign cal_coarse = ladder_code[10:5];
    assign cal_fine   = ladder_code[4:0];

    // Two-step search, 11 decisions of a majority of 16 comparisons each
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            read_state <= READ_IDLE;
            read_wait  <= 8'd0;
            read_bit   <= 4'd10;
            read_code  <= 11'd0;
            read_phase <= 5'd0;
            read_count <= 4'd0;
            read_ones  <= 5'd0;
            ladder_code <= 11'h400;
            cmp_clk    <= 1'b0;
        end else if (read_abort) begin
            read_state <= READ_IDLE;
            cmp_clk    <= 1'b0;
        end else begin
            case (read_state)
                READ_IDLE: begin
                    if (read_start) begin
                        read_code   <= 11'd0;
                        read_bit    <= 4'd10;
                        ladder_code <= 11'h400;
                        read_wait  <= settle_cycles;
                        read_state <= READ_SETTLE;
                    end
                end

                READ_SETTLE: begin
                    if (read_wait == 8'd0) begin
                        read_phase <= 5'd0;
                        read_count <= 4'd0;
                        read_ones  <= 5'd0;
                        read_state <= READ_COMPARE;
                    end else begin
                        read_wait <= read_wait - 8'd1;
                    end
                end

                // cmp_out is sampled in the last cycle, long past the synchroniser
                READ_COMPARE: begin
                    read_phase <= read_phase == COMPARE_LAST ? 5'd0 : read_phase + 5'd1;
                    case (read_phase)
                        5'd0: cmp_clk <= 1'b1;
                        5'd2: cmp_clk <= 1'b0;
                        COMPARE_LAST: begin
                            read_ones  <= ones_total;
                            read_count <= read_count + 4'd1;
                            if (read_count == 4'd15) begin
                                read_code <= decided_code;
                                if (read_bit == 4'd0) begin
                                    ladder_code <= decided_code | 11'd1;
                                    read_state  <= READ_DONE;
                                end else begin
                                    ladder_code <= decided_code | (11'd1 << (read_bit - 4'd1));
                                    read_bit    <= read_bit - 4'd1;
                                    read_wait   <= ladder_settle_cycles;
                                    read_state  <= READ_SETTLE;
                                end
                            end
                        end
                        default: ;
                    endcase
                end

                default: read_state <= READ_IDLE;
            endcase
        end
    end

    // Sequencer state
    logic [67:0] mode_preset;
    logic [67:0] applied_preset;
    logic [4:0]  applied_fine;
    logic        loaded;
    logic        applied_mode;
    logic        mode_served;
    logic        mode_pending;
    logic        term_valid;
    logic [1:0]  term_bit;
    logic [3:0]  term_result;
    logic        term_final;
    logic        term_accept;
    logic [3:0]  term_next;
    logic [3:0]  term_best;
    logic [13:0] best_error;
    logic        term_under;
    logic        term_over;
    logic [1:0]  reading_index;
    logic [10:0] reading [0:3];
    logic [7:0]  settle_wait;
    logic [TICK_BITS-1:0] tick_count;
    logic [15:0] step_ticks;
    logic        trim_first;
    logic        trim_down;
    logic [4:0]  previous_fine;
    logic [15:0] previous_error;
    logic        busy;
    logic        done;
    logic        term_timeout;
    logic        preset_timeout;
    logic        trim_timeout;
    logic        trim_low;
    logic        trim_high;
    logic        trim_flat;
    logic        walk_active;
    logic        walk_end;
    logic [1:0]  phase;

    // Walk and applied codes
    logic [67:0] base_preset;
    logic [4:0]  base_fine;
    logic [4:0]  msb_units_on;
    logic [4:0]  lsb_units_on;
    logic [8:0]  msb_main_amount;
    logic [8:0]  lsb_main_amount;
    logic signed [6:0] trim_offset;
    logic [7:0]  walk_last;
    logic [67:0] walk_codes;
    logic [67:0] trained_codes;

    assign mode_preset  = mode ? short_preset : long_preset;
    assign mode_pending = term_valid && mode != mode_served;

    // Termination error, both sides' drops against the target
    logic signed [13:0] drop_sum;
    logic signed [13:0] drop_error;
    logic [13:0]        drop_error_abs;

    assign drop_sum = $signed({3'd0, reading[0]}) - $signed({3'd0, reading[1]})
                    + $signed({3'd0, reading[2]}) - $signed({3'd0, reading[3]});
    assign drop_error = drop_sum - $signed({2'd0, term_target});
    assign drop_error_abs = drop_error[13] ? 14'(-drop_error) : 14'(drop_error);

    // Successive approximation of term_code on the drop, then the neighbour of its result. A reading
    // under the ladder means the pad sits too low, so the code is taken as too high; a reading over
    // it means the pad sits too high, so the code is taken as too low.
    logic term_read;
    logic term_improved;
    logic term_found;

    assign term_read     = !term_under && !term_over;
    assign term_accept   = term_read ? drop_error <= 14'sd0 : !term_under;
    assign term_next     = term_accept ? term_code : term_result;
    assign term_improved = term_read && drop_error_abs < best_error;
    assign term_found    = term_improved || best_error != 14'h3fff;

    // Level ratio error, twice the LSB steps against the MSB steps
    logic signed [15:0] level_0, level_1, level_2, level_3;
    logic signed [15:0] lsb_steps, msb_steps, trim_error;
    logic [15:0]        trim_error_abs;
    logic [15:0]        msb_steps_abs;
    logic               lsb_strong;
    logic               lsb_weak;
    logic               keep_down;
    logic               keep_going;

    assign level_0 = $signed({5'd0, reading[0]});
    assign level_1 = $signed({5'd0, reading[1]});
    assign level_2 = $signed({5'd0, reading[2]});
    assign level_3 = $signed({5'd0, reading[3]});
    assign lsb_steps = (level_1 - level_0) + (level_3 - level_2);
    assign msb_steps = (level_2 - level_0) + (level_3 - level_1);
    assign trim_error = (lsb_steps <<< 1) - msb_steps;
    assign trim_error_abs = trim_error[15] ? 16'(-trim_error) : 16'(trim_error);
    assign msb_steps_abs = msb_steps[15] ? 16'(-msb_steps) : 16'(msb_steps);
    assign lsb_strong = trim_error != 16'sd0 && trim_error[15] == msb_steps[15];
    assign lsb_weak   = trim_error != 16'sd0 && trim_error[15] != msb_steps[15];
    assign keep_down  = trim_first ? lsb_strong : trim_down;
    assign keep_going = trim_first ? (lsb_strong || lsb_weak) : (trim_down ? lsb_strong : lsb_weak);

    // Trim ends where the error changes sign or the fine code would leave its range
    logic trim_finish;

    assign trim_finish = !keep_going || (keep_down && applied_fine == 5'd0)
                       || (!keep_down && applied_fine == FINE_TOP);

    // Time-out of the running step. Termination and trim count ticks of 1024 cycles, the preset step
    // counts cycles, so its limit can be set below its settling time. A limit of 0 means no limit.
    logic [15:0] step_limit;
    logic [25:0] step_cycles;
    logic        limit_reached;
    logic        step_timed_out;

    assign step_cycles = {step_ticks, tick_count};

    always_comb begin
        case (step)
            TERM_READ, TERM_EVAL:        step_limit = term_limit;
            PRESET_LOAD, PRESET_SETTLE:  step_limit = preset_limit;
            default:                     step_limit = trim_limit;
        endcase
    end
    assign limit_reached  = phase == 2'd2 ? step_cycles >= {10'd0, step_limit} : step_ticks >= step_limit;
    assign step_timed_out = step != IDLE && step_limit != 16'd0 && limit_reached;

    always_comb begin
        case (step)
            TERM_READ, TERM_EVAL:        phase = 2'd1;
            PRESET_LOAD, PRESET_SETTLE:  phase = 2'd2;
            TRIM_READ, TRIM_EVAL:        phase = 2'd3;
            default:                     phase = 2'd0;
        endcase
    end

    // Sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step           <= IDLE;
            read_start     <= 1'b0;
            read_abort     <= 1'b0;
            applied_preset <= 68'd0;
            applied_fine   <= 5'd0;
            loaded         <= 1'b0;
            applied_mode   <= 1'b0;
            mode_served    <= 1'b0;
            term_valid     <= 1'b0;
            term_code      <= TERM_RESET;
            term_bit       <= 2'd3;
            term_result    <= 4'd0;
            term_final     <= 1'b0;
            term_best      <= 4'd0;
            best_error     <= 14'h3fff;
            term_under     <= 1'b0;
            term_over      <= 1'b0;
            reading_index  <= 2'd0;
            for (int i = 0; i < 4; i++)
                reading[i] <= 11'd0;
            settle_wait    <= 8'd0;
            tick_count     <= '0;
            step_ticks     <= 16'd0;
            trim_first     <= 1'b0;
            trim_down      <= 1'b0;
            previous_fine  <= 5'd0;
            previous_error <= 16'd0;
            cal_en         <= 1'b0;
            cal_isink      <= ISINK_OFF;
            cal_side       <= 1'b0;
            hold           <= 1'b0;
            hold_symbol    <= 2'd0;
            busy           <= 1'b0;
            done           <= 1'b0;
            term_timeout   <= 1'b0;
            preset_timeout <= 1'b0;
            trim_timeout   <= 1'b0;
            trim_low       <= 1'b0;
            trim_high      <= 1'b0;
            trim_flat      <= 1'b0;
            walk_active    <= 1'b0;
            walk_end       <= 1'b0;
            walk_position  <= 8'd0;
        end else begin
            read_start <= 1'b0;
            read_abort <= 1'b0;

            // Count ticks of the running step
            tick_count <= tick_count + 1'b1;
            if (&tick_count && step_ticks != 16'hffff)
                step_ticks <= step_ticks + 16'd1;

            if (step_timed_out) begin
                case (step)
                    TERM_READ, TERM_EVAL:       term_timeout   <= 1'b1;
                    PRESET_LOAD, PRESET_SETTLE: preset_timeout <= 1'b1;
                    default:                    trim_timeout   <= 1'b1;
                endcase
                // A mode written while the preset step ran is dropped with it, so the step is not retried
                if (phase == 2'd2)
                    mode_served <= mode;
                read_abort <= 1'b1;
                cal_en     <= 1'b0;
                cal_isink  <= ISINK_OFF;
                hold       <= 1'b0;
                busy       <= 1'b0;
                step       <= IDLE;
            end else begin
                case (step)
                    // The preset is copied here and held until the training ends
                    IDLE: begin
                        if (train_request) begin
                            applied_preset <= mode_preset;
                            applied_fine   <= mode_preset[LSB+MAIN_FINE +: 5];
                            applied_mode   <= mode;
                            mode_served    <= mode;
                            loaded         <= 1'b1;
                            term_timeout   <= 1'b0;
                            preset_timeout <= 1'b0;
                            trim_timeout   <= 1'b0;
                            trim_low       <= 1'b0;
                            trim_high      <= 1'b0;
                            trim_flat      <= 1'b0;
                            done           <= 1'b0;
                            term_valid     <= 1'b0;
                            walk_active    <= 1'b0;
                            busy           <= 1'b1;
                            hold           <= 1'b1;
                            hold_symbol    <= SYMBOL_P;
                            cal_en         <= 1'b1;
                            term_bit       <= 2'd3;
                            term_result    <= 4'd0;
                            term_final     <= 1'b0;
                            term_code      <= TERM_RESET;
                            best_error     <= 14'h3fff;
                            term_under     <= 1'b0;
                            term_over      <= 1'b0;
                            reading_index  <= 2'd0;
                            cal_side       <= 1'b0;
                            cal_isink      <= ISINK_OFF;
                            read_start     <= 1'b1;
                            tick_count     <= '0;
                            step_ticks     <= 16'd0;
                            step           <= TERM_READ;
                        end else if (mode_pending) begin
                            mode_served    <= mode;
                            preset_timeout <= 1'b0;
                            trim_timeout   <= 1'b0;
                            trim_low       <= 1'b0;
                            trim_high      <= 1'b0;
                            trim_flat      <= 1'b0;
                            done           <= 1'b0;
                            walk_active    <= 1'b0;
                            busy           <= 1'b1;
                            hold           <= 1'b1;
                            hold_symbol    <= 2'd0;
                            tick_count     <= '0;
                            step_ticks     <= 16'd0;
                            step           <= PRESET_LOAD;
                        end else if (walk_start) begin
                            walk_active   <= 1'b1;
                            walk_position <= 8'd0;
                            walk_end      <= 1'b0;
                        end else if (walk_step && walk_active && !walk_end) begin
                            walk_position <= walk_position + 8'd1;
                            walk_end      <= walk_position + 8'd1 == walk_last;
                        end else if (walk_stop) begin
                            walk_active <= 1'b0;
                            walk_end    <= 1'b0;
                        end
                    end

                    // Termination, four readings at each code tried, none of them retried
                    TERM_READ: begin
                        if (read_done) begin
                            reading[reading_index] <= read_code;
                            term_under <= term_under || read_under;
                            term_over  <= term_over || read_over;
                            if (reading_index == 2'd3) begin
                                step <= TERM_EVAL;
                            end else begin
                                reading_index <= reading_index + 2'd1;
                                cal_side      <= reading_index >= 2'd1;
                                cal_isink     <= reading_index[0] ? ISINK_OFF : ISINK_TEST;
                                hold_symbol   <= reading_index >= 2'd1 ? SYMBOL_N : SYMBOL_P;
                                read_start    <= 1'b1;
                            end
                        end
                    end

                    // A search that read no code inside the ladder starts again, until the time-out
                    TERM_EVAL: begin
                        if (term_improved) begin
                            best_error <= drop_error_abs;
                            term_best  <= term_code;
                        end
                        reading_index <= 2'd0;
                        term_under    <= 1'b0;
                        term_over     <= 1'b0;
                        cal_side      <= 1'b0;
                        cal_isink     <= ISINK_OFF;
                        hold_symbol   <= SYMBOL_P;
                        if (!term_final && term_bit != 2'd0) begin
                            term_result <= term_next;
                            term_bit    <= term_bit - 2'd1;
                            term_code   <= term_next | (4'd1 << (term_bit - 2'd1));
                            read_start  <= 1'b1;
                            step        <= TERM_READ;
                        end else if (!term_final && !(term_accept && term_code == 4'd15)) begin
                            term_final <= 1'b1;
                            term_code  <= term_accept ? term_code + 4'd1 : term_result;
                            read_start <= 1'b1;
                            step       <= TERM_READ;
                        end else if (!term_found) begin
                            term_bit    <= 2'd3;
                            term_result <= 4'd0;
                            term_final  <= 1'b0;
                            term_code   <= TERM_RESET;
                            read_start  <= 1'b1;
                            step        <= TERM_READ;
                        end else begin
                            term_code   <= term_improved ? term_code : term_best;
                            term_valid  <= 1'b1;
                            hold_symbol <= 2'd0;
                            settle_wait <= settle_cycles;
                            tick_count  <= '0;
                            step_ticks  <= 16'd0;
                            step        <= PRESET_SETTLE;
                        end
                    end

                    // Preset of a new mode, which discards any earlier trim
                    PRESET_LOAD: begin
                        applied_preset <= mode_preset;
                        applied_fine   <= mode_preset[LSB+MAIN_FINE +: 5];
                        applied_mode   <= mode;
                        loaded         <= 1'b1;
                        settle_wait    <= settle_cycles;
                        step           <= PRESET_SETTLE;
                    end

                    PRESET_SETTLE: begin
                        if (settle_wait == 8'd0) begin
                            trim_first    <= 1'b1;
                            reading_index <= 2'd0;
                            hold_symbol   <= 2'd0;
                            cal_en        <= 1'b1;
                            cal_side      <= level_side;
                            cal_isink     <= ISINK_OFF;
                            read_start    <= 1'b1;
                            tick_count    <= '0;
                            step_ticks    <= 16'd0;
                            step          <= TRIM_READ;
                        end else begin
                            settle_wait <= settle_wait - 8'd1;
                        end
                    end

                    // Level trim, four static levels on one pad at each fine code
                    TRIM_READ: begin
                        if (read_done) begin
                            if (!read_valid) begin
                                read_start <= 1'b1;
                            end else begin
                                reading[reading_index] <= read_code;
                                if (reading_index == 2'd3) begin
                                    step <= TRIM_EVAL;
                                end else begin
                                    reading_index <= reading_index + 2'd1;
                                    hold_symbol   <= reading_index + 2'd1;
                                    read_start    <= 1'b1;
                                end
                            end
                        end
                    end

                    // A mode written during the training is served at once, with busy kept high
                    TRIM_EVAL: begin
                        if (msb_steps_abs < LEVEL_STEP_MIN) begin
                            trim_flat <= 1'b1;
                            busy      <= 1'b0;
                            hold      <= 1'b0;
                            cal_en    <= 1'b0;
                            cal_isink <= ISINK_OFF;
                            step      <= IDLE;
                        end else if (trim_finish) begin
                            if (!keep_going && !trim_first && previous_error < trim_error_abs)
                                applied_fine <= previous_fine;
                            if (keep_going && keep_down)
                                trim_low <= 1'b1;
                            if (keep_going && !keep_down)
                                trim_high <= 1'b1;
                            done      <= !mode_pending;
                            busy      <= mode_pending;
                            hold      <= 1'b0;
                            cal_en    <= 1'b0;
                            cal_isink <= ISINK_OFF;
                            step      <= IDLE;
                        end else begin
                            trim_first     <= 1'b0;
                            trim_down      <= keep_down;
                            previous_fine  <= applied_fine;
                            previous_error <= trim_error_abs;
                            applied_fine   <= keep_down ? applied_fine - 5'd1 : applied_fine + 5'd1;
                            reading_index  <= 2'd0;
                            hold_symbol    <= 2'd0;
                            read_start     <= 1'b1;
                            step           <= TRIM_READ;
                        end
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

    // De-emphasis walk, one fine step from main to post in both planes

    assign base_preset  = loaded ? applied_preset : mode_preset;
    assign base_fine    = loaded ? applied_fine : mode_preset[LSB+MAIN_FINE +: 5];
    assign msb_units_on = 5'd16 - {1'b0, base_preset[DUMP_UNITS +: 4]};
    assign lsb_units_on = 5'd16 - {1'b0, base_preset[LSB+DUMP_UNITS +: 4]};
    assign trim_offset  = $signed({2'd0, base_fine}) - $signed({2'd0, base_preset[LSB+MAIN_FINE +: 5]});
    assign msb_main_amount = {msb_units_on, 4'd0} - {1'b0, walk_position};
    assign lsb_main_amount = 9'($signed({2'd0, lsb_units_on, 4'd0}) - $signed({3'd0, walk_position})
                               + 11'(trim_offset));
    assign walk_last = {1'b0, msb_units_on, 2'd0} + {3'd0, msb_units_on};

    // Plane fields from the top: dump, post fine and units, main fine and units, pre fine and units
    assign walk_codes = {base_preset[LSB+DUMP_UNITS +: 4],
                         1'b0, walk_position[3:0], 1'b0, walk_position[7:4],
                         1'b0, lsb_main_amount[3:0], lsb_main_amount[8:4], 10'd0,
                         base_preset[DUMP_UNITS +: 4],
                         1'b0, walk_position[3:0], 1'b0, walk_position[7:4],
                         1'b0, msb_main_amount[3:0], msb_main_amount[8:4], 10'd0};
    assign trained_codes = {base_preset[67:LSB+MAIN_FINE+5], base_fine, base_preset[LSB+MAIN_FINE-1:0]};

    assign codes = walk_active ? walk_codes : trained_codes;

    assign status = {1'b0, phase, trim_flat, loaded, term_valid, applied_mode, walk_end, walk_active, trim_high,
                     trim_low, trim_timeout, preset_timeout, term_timeout, done, busy};

endmodule
