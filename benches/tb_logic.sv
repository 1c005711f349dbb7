// Logic testbench top

`timescale 1ns / 1ps

module tb_logic;

    // Inputs, driven from Python
    logic         clock_run = 1'b0;
    logic         reset_n;
    logic [255:0] word;
    logic         reg_write;
    logic         reg_read;
    logic [5:0]   reg_address;
    logic [15:0]  reg_write_data;
    logic         cmp_out;

    logic         clk_word;
    logic         clk_ser;

    logic [15:0]  reg_read_data;
    logic [63:0]  msb;
    logic [63:0]  lsb;
    logic [2:0]   mpre_t;
    logic [15:0]  mmain_t;
    logic [5:0]   mpost_t;
    logic [7:0]   mdump_t;
    logic [4:0]   mpre_f;
    logic [4:0]   mmain_f;
    logic [4:0]   mpost_f;
    logic [2:0]   lpre_t;
    logic [15:0]  lmain_t;
    logic [5:0]   lpost_t;
    logic [7:0]   ldump_t;
    logic [4:0]   lpre_f;
    logic [4:0]   lmain_f;
    logic [4:0]   lpost_f;
    logic [3:0]   term_code;
    logic         cal_en;
    logic [1:0]   cal_isink;
    logic [5:0]   cal_coarse;
    logic [4:0]   cal_fine;
    logic         cal_side;
    logic         cmp_clk;
    logic [277:0] pins;

    // Both clocks from one time base, rising together as they do off one divider chain. Both
    // change in the same step before any flop runs, so no path between them races.
    initial begin
        clk_word = 1'bx;
        clk_ser  = 1'bx;
        wait (clock_run === 1'b1);
        forever begin
            clk_ser = 1'b1;
            clk_word = 1'b1;
            #2;
            clk_ser = 1'b0;
            #2;
            clk_ser = 1'b1;
            clk_word = 1'b0;
            #2;
            clk_ser = 1'b0;
            #2;
        end
    end

    tx_logic dut (.*);

    // Every output that the pads and the comparator see, read in one access
    assign pins = {msb, lsb, mpre_t, mmain_t, mpost_t, mdump_t, mpre_f, mmain_f, mpost_f,
                   lpre_t, lmain_t, lpost_t, ldump_t, lpre_f, lmain_f, lpost_f,
                   term_code, cal_en, cal_isink, cal_side, cal_coarse, cal_fine, cmp_clk};

    // Comparator decisions, loaded from Python sixteen at a time on a request and played out on
    // cmp_clk. A pin that moves before the sixteen are used marks the queue stale.
    localparam int MAJORITY = 16;

    logic [15:0]  decision_queue = '0;
    logic [4:0]   decision_count = '0;
    logic         decision_request = 1'b0;
    logic [276:0] decision_pins = '0;
    logic         decision_stale = 1'b0;

    always @(posedge cmp_clk) begin
        if (decision_count == 5'd0) begin
            decision_pins    <= pins[277:1];
            decision_request <= ~decision_request;
        end else begin
            if (pins[277:1] != decision_pins)
                decision_stale <= 1'b1;
            cmp_out        <= decision_queue[0];
            decision_queue <= decision_queue >> 1;
            decision_count <= decision_count - 5'd1;
        end
    end

endmodule
