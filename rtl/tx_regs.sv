// Logic register block

module tx_regs (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [5:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic        mode,
    output logic [1:0]  data_source,
    output logic        level_side,
    output logic        train_request,
    output logic        walk_start,
    output logic        walk_step,
    output logic        walk_stop,
    output logic [67:0] long_preset,
    output logic [67:0] short_preset,
    output logic [11:0] term_target,
    output logic [7:0]  settle_cycles,
    output logic [7:0]  ladder_settle_cycles,
    output logic [15:0] term_limit,
    output logic [15:0] preset_limit,
    output logic [15:0] trim_limit,

    input  logic [15:0] status,
    input  logic [3:0]  term_code,
    input  logic [67:0] codes,
    input  logic [7:0]  walk_position
);

    // Register addresses
    localparam logic [5:0] CONTROL        = 6'h00;
    localparam logic [5:0] COMMAND        = 6'h01;
    localparam logic [5:0] STATUS         = 6'h02;
    localparam logic [5:0] TERM_CODE      = 6'h03;
    localparam logic [5:0] TERM_TARGET    = 6'h04;
    localparam logic [5:0] SETTLE         = 6'h05;
    localparam logic [5:0] TERM_LIMIT     = 6'h06;
    localparam logic [5:0] PRESET_LIMIT   = 6'h07;
    localparam logic [5:0] TRIM_LIMIT     = 6'h08;
    localparam logic [5:0] WALK_POSITION  = 6'h09;
    localparam logic [5:0] LONG_PRESET    = 6'h10;
    localparam logic [5:0] CODES          = 6'h20;

    // Long-channel preset
    localparam int LONG_MSB_PRE_UNITS   = 0;
    localparam int LONG_MSB_PRE_FINE    = 0;
    localparam int LONG_MSB_MAIN_UNITS  = 12;
    localparam int LONG_MSB_MAIN_FINE   = 0;
    localparam int LONG_MSB_POST_UNITS  = 4;
    localparam int LONG_MSB_POST_FINE   = 0;
    localparam int LONG_MSB_DUMP_UNITS  = 0;
    localparam int LONG_LSB_PRE_UNITS   = 0;
    localparam int LONG_LSB_PRE_FINE    = 0;
    localparam int LONG_LSB_MAIN_UNITS  = 11;
    localparam int LONG_LSB_MAIN_FINE   = 16;
    localparam int LONG_LSB_POST_UNITS  = 4;
    localparam int LONG_LSB_POST_FINE   = 0;
    localparam int LONG_LSB_DUMP_UNITS  = 0;

    // Short-channel preset, 15 of 16 units a plane with one in the dump
    // Below 15 units the echo from both ends of the short channel takes the eye at slow under 10 mV.
    localparam int SHORT_MSB_PRE_UNITS  = 0;
    localparam int SHORT_MSB_PRE_FINE   = 0;
    localparam int SHORT_MSB_MAIN_UNITS = 12;
    localparam int SHORT_MSB_MAIN_FINE  = 0;
    localparam int SHORT_MSB_POST_UNITS = 3;
    localparam int SHORT_MSB_POST_FINE  = 0;
    localparam int SHORT_MSB_DUMP_UNITS = 1;
    localparam int SHORT_LSB_PRE_UNITS  = 0;
    localparam int SHORT_LSB_PRE_FINE   = 0;
    localparam int SHORT_LSB_MAIN_UNITS = 11;
    localparam int SHORT_LSB_MAIN_FINE  = 16;
    localparam int SHORT_LSB_POST_UNITS = 3;
    localparam int SHORT_LSB_POST_FINE  = 0;
    localparam int SHORT_LSB_DUMP_UNITS = 1;

    // Reset values of the other registers
    localparam logic [11:0] TERM_TARGET_DEFAULT  = 12'd444;
    localparam logic [7:0]  SETTLE_DEFAULT       = 8'd32;
    // The ladder side at the comparator settles with a time constant near 20 ns (slow, cold) after a code
    // change, so the first comparison of a decision comes 24 cycles after it.
    localparam logic [7:0]  LADDER_DEFAULT       = 8'd22;
    // The reading limits are six times their first values, as a comparison grew from 4 to 24 cycles.
    // The preset limit is in cycles, the others in ticks of 1024 cycles.
    localparam logic [15:0] TERM_LIMIT_DEFAULT   = 16'd384;
    localparam logic [15:0] PRESET_LIMIT_DEFAULT = 16'd1024;
    localparam logic [15:0] TRIM_LIMIT_DEFAULT   = 16'd768;

    function automatic logic [15:0] tap_word(input int units, input int fine);
        tap_word = {3'b000, 5'(fine), 3'b000, 5'(units)};
    endfunction

    // Preset register reset value, eight registers a mode: pre, main, post, dump of MSB then LSB
    function automatic logic [15:0] preset_default(input int index);
        case (index)
            0:  preset_default = tap_word(LONG_MSB_PRE_UNITS, LONG_MSB_PRE_FINE);
            1:  preset_default = tap_word(LONG_MSB_MAIN_UNITS, LONG_MSB_MAIN_FINE);
            2:  preset_default = tap_word(LONG_MSB_POST_UNITS, LONG_MSB_POST_FINE);
            3:  preset_default = tap_word(LONG_MSB_DUMP_UNITS, 0);
            4:  preset_default = tap_word(LONG_LSB_PRE_UNITS, LONG_LSB_PRE_FINE);
            5:  preset_default = tap_word(LONG_LSB_MAIN_UNITS, LONG_LSB_MAIN_FINE);
            6:  preset_default = tap_word(LONG_LSB_POST_UNITS, LONG_LSB_POST_FINE);
            7:  preset_default = tap_word(LONG_LSB_DUMP_UNITS, 0);
            8:  preset_default = tap_word(SHORT_MSB_PRE_UNITS, SHORT_MSB_PRE_FINE);
            9:  preset_default = tap_word(SHORT_MSB_MAIN_UNITS, SHORT_MSB_MAIN_FINE);
            10: preset_default = tap_word(SHORT_MSB_POST_UNITS, SHORT_MSB_POST_FINE);
            11: preset_default = tap_word(SHORT_MSB_DUMP_UNITS, 0);
            12: preset_default = tap_word(SHORT_LSB_PRE_UNITS, SHORT_LSB_PRE_FINE);
            13: preset_default = tap_word(SHORT_LSB_MAIN_UNITS, SHORT_LSB_MAIN_FINE);
            14: preset_default = tap_word(SHORT_LSB_POST_UNITS, SHORT_LSB_POST_FINE);
            default: preset_default = tap_word(SHORT_LSB_DUMP_UNITS, 0);
        endcase
    endfunction

    // Plane of 34 bits: pre, main, post as units and fine, then dump units
    function automatic logic [33:0] plane(input logic [15:0] pre, input logic [15:0] main,
                                          input logic [15:0] post, input logic [15:0] dump);
        plane = {dump[3:0], post[12:8], post[4:0], main[12:8], main[4:0], pre[12:8], pre[4:0]};
    endfunction

    // Register word of a tap or dump from a 34-bit plane
    function automatic logic [15:0] plane_word(input logic [33:0] fields, input logic [1:0] tap);
        case (tap)
            2'd0:    plane_word = {3'b000, fields[9:5], 3'b000, fields[4:0]};
            2'd1:    plane_word = {3'b000, fields[19:15], 3'b000, fields[14:10]};
            2'd2:    plane_word = {3'b000, fields[29:25], 3'b000, fields[24:20]};
            default: plane_word = {12'd0, fields[33:30]};
        endcase
    endfunction

    logic [15:0] preset_word [0:15];

    assign long_preset  = {plane(preset_word[4], preset_word[5], preset_word[6], preset_word[7]),
                           plane(preset_word[0], preset_word[1], preset_word[2], preset_word[3])};
    assign short_preset = {plane(preset_word[12], preset_word[13], preset_word[14], preset_word[15]),
                           plane(preset_word[8], preset_word[9], preset_word[10], preset_word[11])};

    // Writes and command pulses
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode                 <= 1'b0;
            data_source          <= 2'd0;
            level_side           <= 1'b0;
            train_request        <= 1'b0;
            walk_start           <= 1'b0;
            walk_step            <= 1'b0;
            walk_stop            <= 1'b0;
            term_target          <= TERM_TARGET_DEFAULT;
            settle_cycles        <= SETTLE_DEFAULT;
            ladder_settle_cycles <= LADDER_DEFAULT;
            term_limit           <= TERM_LIMIT_DEFAULT;
            preset_limit         <= PRESET_LIMIT_DEFAULT;
            trim_limit           <= TRIM_LIMIT_DEFAULT;
            for (int i = 0; i < 16; i++)
                preset_word[i] <= preset_default(i);
        end else begin
            train_request <= 1'b0;
            walk_start    <= 1'b0;
            walk_step     <= 1'b0;
            walk_stop     <= 1'b0;
            if (reg_write) begin
                case (reg_address)
                    CONTROL: begin
                        mode        <= reg_write_data[0];
                        data_source <= reg_write_data[2:1];
                        level_side  <= reg_write_data[3];
                    end
                    COMMAND: begin
                        train_request <= reg_write_data[0];
                        walk_start    <= reg_write_data[1];
                        walk_step     <= reg_write_data[2];
                        walk_stop     <= reg_write_data[3];
                    end
                    TERM_TARGET:  term_target <= reg_write_data[11:0];
                    SETTLE: begin
                        settle_cycles        <= reg_write_data[7:0];
                        ladder_settle_cycles <= reg_write_data[15:8];
                    end
                    TERM_LIMIT:   term_limit   <= reg_write_data;
                    PRESET_LIMIT: preset_limit <= reg_write_data;
                    TRIM_LIMIT:   trim_limit   <= reg_write_data;
                    default: begin
                        if (reg_address >= LONG_PRESET && reg_address < CODES)
                            preset_word[reg_address[3:0]] <= reg_write_data & 16'h1f1f;
                    end
                endcase
            end
        end
    end

    // Registered read data
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_read_data <= 16'd0;
        end else if (reg_read) begin
            case (reg_address)
                CONTROL:       reg_read_data <= {12'd0, level_side, data_source, mode};
                STATUS:        reg_read_data <= status;
                TERM_CODE:     reg_read_data <= {12'd0, term_code};
                TERM_TARGET:   reg_read_data <= {4'd0, term_target};
                SETTLE:        reg_read_data <= {ladder_settle_cycles, settle_cycles};
                TERM_LIMIT:    reg_read_data <= term_limit;
                PRESET_LIMIT:  reg_read_data <= preset_limit;
                TRIM_LIMIT:    reg_read_data <= trim_limit;
                WALK_POSITION: reg_read_data <= {8'd0, walk_position};
                default: begin
                    if (reg_address >= LONG_PRESET && reg_address < CODES)
                        reg_read_data <= preset_word[reg_address[3:0]];
                    else if (reg_address >= CODES && reg_address < CODES + 6'd8)
                        reg_read_data <= plane_word(reg_address[2] ? codes[67:34] : codes[33:0],
                                                    reg_address[1:0]);
                    else
                        reg_read_data <= 16'd0;
                end
            endcase
        end
    end

endmodule
