// Word to line gearbox

module tx_gearbox (
    input  logic         clk_word,
    input  logic         clk_ser,
    input  logic         reset_word_n,
    input  logic         reset_ser_n,
    input  logic [255:0] word,
    output logic [63:0]  msb,
    output logic [63:0]  lsb
);

    logic [127:0] word_msb;
    logic [127:0] word_lsb;
    logic [127:0] hold_msb;
    logic [127:0] hold_lsb;
    logic         word_phase;
    logic         phase_seen;
    logic         first_half;

    // Gray map, symbol k in word[2k+1:2k]
    for (genvar k = 0; k < 128; k++) begin : gray
        assign word_msb[k] = word[2*k+1];
        assign word_lsb[k] = word[2*k+1] ^ word[2*k];
    end

    // Capture the word
    always_ff @(posedge clk_word or negedge reset_word_n) begin
        if (!reset_word_n) begin
            hold_msb   <= 128'd0;
            hold_lsb   <= 128'd0;
            word_phase <= 1'b0;
        end else begin
            hold_msb   <= word_msb;
            hold_lsb   <= word_lsb;
            word_phase <= ~word_phase;
        end
    end

    // The clk_ser edge that sees word_phase change is the first of a word, because both clocks come
    // from one divider chain with their rising edges aligned. The hold registers are read on the same
    // edge that loads them, so timing must declare clk_ser as generated from clk_word's source. Declared
    // as an asynchronous pair, the path drops out of timing and a word can be sent half old.
    assign first_half = word_phase != phase_seen;

    // Symbols 0 to 63 first, line i sent i-th
    always_ff @(posedge clk_ser or negedge reset_ser_n) begin
        if (!reset_ser_n) begin
            phase_seen <= 1'b0;
            msb        <= 64'd0;
            lsb        <= 64'd0;
        end else begin
            phase_seen <= word_phase;
            msb        <= first_half ? hold_msb[63:0] : hold_msb[127:64];
            lsb        <= first_half ? hold_lsb[63:0] : hold_lsb[127:64];
        end
    end

endmodule
