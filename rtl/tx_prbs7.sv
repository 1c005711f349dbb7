// PRBS7 symbol source

module tx_prbs7 (
    input  logic         clk,
    input  logic         reset_n,
    input  logic         enable,
    output logic [255:0] word
);

    localparam logic [6:0] SEED = 7'h7f;

    logic [6:0]   state;
    logic [6:0]   next_state;
    logic [255:0] bits;

    // Advance x^7 + x^6 + 1 by 256 bits, the first bit in bits[0]
    function automatic logic [262:0] advance(input logic [6:0] start);
        logic [6:0]   shift;
        logic [255:0] sequence_bits;
        logic         feedback;
        shift = start;
        for (int n = 0; n < 256; n++) begin
            feedback = shift[6] ^ shift[5];
            shift = {shift[5:0], feedback};
            sequence_bits[n] = feedback;
        end
        advance = {shift, sequence_bits};
    endfunction

    assign {next_state, bits} = advance(state);

    // Symbol k is the bit pair (2k, 2k+1), sent as word[2k+1] = b1 and word[2k] = b0
    always_comb begin
        for (int k = 0; k < 128; k++) begin
            word[2*k+1] = bits[2*k];
            word[2*k]   = bits[2*k+1];
        end
    end

    // Restart from the seed whenever the source is off
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            state <= SEED;
        else if (!enable)
            state <= SEED;
        else
            state <= next_state;
    end

endmodule
