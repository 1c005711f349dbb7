// Transmitter lane logic

module tx_logic (
    input  logic         clk_word,
    input  logic         clk_ser,
    input  logic         reset_n,

    input  logic [255:0] word,

    input  logic         reg_write,
    input  logic         reg_read,
    input  logic [5:0]   reg_address,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data,

    output logic [63:0]  msb,
    output logic [63:0]  lsb,

    output logic [2:0]   mpre_t,
    output logic [15:0]  mmain_t,
    output logic [5:0]   mpost_t,
    output logic [7:0]   mdump_t,
    output logic [4:0]   mpre_f,
    output logic [4:0]   mmain_f,
    output logic [4:0]   mpost_f,
    output logic [2:0]   lpre_t,
    output logic [15:0]  lmain_t,
    output logic [5:0]   lpost_t,
    output logic [7:0]   ldump_t,
    output logic [4:0]   lpre_f,
    output logic [4:0]   lmain_f,
    output logic [4:0]   lpost_f,
    output logic [3:0]   term_code,

    output logic         cal_en,
    output logic [1:0]   cal_isink,
    output logic [5:0]   cal_coarse,
    output logic [4:0]   cal_fine,
    output logic         cal_side,
    output logic         cmp_clk,
    input  logic         cmp_out
);

    localparam logic [1:0] SOURCE_WORD  = 2'd1;
    localparam logic [1:0] SOURCE_PRBS7 = 2'd2;

    // Reset, asserted at once and released on each clock
    logic [1:0] reset_word_sync;
    logic [1:0] reset_ser_sync;
    logic       reset_word_n;
    logic       reset_ser_n;

    always_ff @(posedge clk_word or negedge reset_n) begin
        if (!reset_n)
            reset_word_sync <= 2'b00;
        else
            reset_word_sync <= {reset_word_sync[0], 1'b1};
    end

    always_ff @(posedge clk_ser or negedge reset_n) begin
        if (!reset_n)
            reset_ser_sync <= 2'b00;
        else
            reset_ser_sync <= {reset_ser_sync[0], 1'b1};
    end

    assign reset_word_n = reset_word_sync[1];
    assign reset_ser_n  = reset_ser_sync[1];

    // Comparator synchroniser
    logic [1:0] cmp_sync;

    always_ff @(posedge clk_word or negedge reset_word_n) begin
        if (!reset_word_n)
            cmp_sync <= 2'b00;
        else
            cmp_sync <= {cmp_sync[0], cmp_out};
    end

    // Registers and training
    logic        mode;
    logic [1:0]  data_source;
    logic        level_side;
    logic        train_request;
    logic        walk_start;
    logic        walk_step;
    logic        walk_stop;
    logic [67:0] long_preset;
    logic [67:0] short_preset;
    logic [11:0] term_target;
    logic [7:0]  settle_cycles;
    logic [7:0]  ladder_settle_cycles;
    logic [15:0] term_limit;
    logic [15:0] preset_limit;
    logic [15:0] trim_limit;
    logic [15:0] status;
    logic [67:0] codes;
    logic [7:0]  walk_position;
    logic        hold;
    logic [1:0]  hold_symbol;

    tx_regs regs (
        .clk                  (clk_word),
        .reset_n              (reset_word_n),
        .reg_write            (reg_write),
        .reg_read             (reg_read),
        .reg_address          (reg_address),
        .reg_write_data       (reg_write_data),
        .reg_read_data        (reg_read_data),
        .mode                 (mode),
        .data_source          (data_source),
        .level_side           (level_side),
        .train_request        (train_request),
        .walk_start           (walk_start),
        .walk_step            (walk_step),
        .walk_stop            (walk_stop),
        .long_preset          (long_preset),
        .short_preset         (short_preset),
        .term_target          (term_target),
        .settle_cycles        (settle_cycles),
        .ladder_settle_cycles (ladder_settle_cycles),
        .term_limit           (term_limit),
        .preset_limit         (preset_limit),
        .trim_limit           (trim_limit),
        .status               (status),
        .term_code            (term_code),
        .codes                (codes),
        .walk_position        (walk_position)
    );

    tx_train train (
        .clk                  (clk_word),
        .reset_n              (reset_word_n),
        .mode                 (mode),
        .level_side           (level_side),
        .train_request        (train_request),
        .walk_start           (walk_start),
        .walk_step            (walk_step),
        .walk_stop            (walk_stop),
        .long_preset          (long_preset),
        .short_preset         (short_preset),
        .term_target          (term_target),
        .settle_cycles        (settle_cycles),
        .ladder_settle_cycles (ladder_settle_cycles),
        .term_limit           (term_limit),
        .preset_limit         (preset_limit),
        .trim_limit           (trim_limit),
        .cmp_decision         (cmp_sync[1]),
        .codes                (codes),
        .term_code            (term_code),
        .cal_en               (cal_en),
        .cal_isink            (cal_isink),
        .cal_side             (cal_side),
        .cal_coarse           (cal_coarse),
        .cal_fine             (cal_fine),
        .cmp_clk              (cmp_clk),
        .hold                 (hold),
        .hold_symbol          (hold_symbol),
        .status               (status),
        .walk_position        (walk_position)
    );

    // Data source, held at a static symbol while training and after reset
    logic [255:0] prbs_word;
    logic [255:0] static_word;
    logic [255:0] selected_word;
    logic [1:0]   static_symbol;

    tx_prbs7 prbs7 (
        .clk     (clk_word),
        .reset_n (reset_word_n),
        .enable  (!hold && data_source == SOURCE_PRBS7),
        .word    (prbs_word)
    );

    assign static_symbol = hold ? hold_symbol : 2'd0;
    assign static_word   = {128{static_symbol[1], static_symbol[1] ^ static_symbol[0]}};

    always_comb begin
        if (hold)
            selected_word = static_word;
        else if (data_source == SOURCE_WORD)
            selected_word = word;
        else if (data_source == SOURCE_PRBS7)
            selected_word = prbs_word;
        else
            selected_word = static_word;
    end

    tx_gearbox gearbox (
        .clk_word     (clk_word),
        .clk_ser      (clk_ser),
        .reset_word_n (reset_word_n),
        .reset_ser_n  (reset_ser_n),
        .word         (selected_word),
        .msb          (msb),
        .lsb          (lsb)
    );

    // Driver pins, thermometer units and binary fine codes
    logic [2:0]  mpre_next, lpre_next;
    logic [15:0] mmain_next, lmain_next;
    logic [5:0]  mpost_next, lpost_next;
    logic [7:0]  mdump_next, ldump_next;

    for (genvar i = 0; i < 16; i++) begin : thermometer
        assign mmain_next[i] = codes[14:10] > 5'(i);
        assign lmain_next[i] = codes[48:44] > 5'(i);
        if (i < 3) begin : pre
            assign mpre_next[i] = codes[4:0] > 5'(i);
            assign lpre_next[i] = codes[38:34] > 5'(i);
        end
        if (i < 6) begin : post
            assign mpost_next[i] = codes[24:20] > 5'(i);
            assign lpost_next[i] = codes[58:54] > 5'(i);
        end
        if (i < 8) begin : dump
            assign mdump_next[i] = codes[33:30] > 4'(i);
            assign ldump_next[i] = codes[67:64] > 4'(i);
        end
    end

    // Pins from flip-flops, so a trim or walk step cannot glitch them
    localparam int PIN_BITS = 2 * (3 + 16 + 6 + 8 + 15);

    logic [PIN_BITS-1:0] pins_next;
    logic [PIN_BITS-1:0] pins_held;

    assign pins_next = {mpre_next, mmain_next, mpost_next, mdump_next, codes[9:5], codes[19:15], codes[29:25],
                        lpre_next, lmain_next, lpost_next, ldump_next, codes[43:39], codes[53:49], codes[63:59]};

    always_ff @(posedge clk_word or negedge reset_word_n) begin
        if (!reset_word_n)
            pins_held <= '0;
        else
            pins_held <= pins_next;
    end

    assign {mpre_t, mmain_t, mpost_t, mdump_t, mpre_f, mmain_f, mpost_f,
            lpre_t, lmain_t, lpost_t, ldump_t, lpre_f, lmain_f, lpost_f} = pins_held;

endmodule
