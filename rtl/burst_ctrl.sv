`timescale 1ns / 1ps

module burst_ctrl (
    input  logic clk,
    input  logic en,
    input  logic req,
    output logic gate_en,
    output logic ldo_en,
    output logic ready,
    output logic sample
);

    // soft-start clock, stopped once ready is high
    wire soft_clock;

    sky130_fd_sc_hd__dlclkp_1 soft_gate (.CLK(clk), .GATE(~ready), .GCLK(soft_clock));

    // enable synchroniser, cleared at once by en low
    logic [1:0] en_sync;

    always_ff @(posedge soft_clock or negedge en)
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};

    wire running = en_sync[1];

    // soft start: one cycle in four for 16 clocks, one in two for 16, then free
    logic [5:0] clocks;
    logic       mask;

    wire [5:0] clocks_next = ready ? clocks : clocks + 6'd1;
    wire       ready_next  = clocks_next[5];
    wire       mask_next   = ready_next
                           | (clocks_next[4] & ~clocks_next[0])
                           | (~clocks_next[4] & (clocks_next[1:0] == 2'b00));

    always_ff @(posedge soft_clock or negedge running)
        if (!running) begin
            clocks <= 6'd0;
            mask   <= 1'b0;
            ready  <= 1'b0;
        end else begin
            clocks <= clocks_next;
            mask   <= mask_next;
            ready  <= ready_next;
        end

    // phase count
    logic [2:0] phase;

    always_ff @(posedge clk or negedge running)
        if (!running) phase <= 3'd0;
        else          phase <= phase + 3'd1;

    // a clock is sampled when the low `rate` bits of its phase are zero
    function automatic logic picked(logic [2:0] count, logic [1:0] level);
        case (level)
            2'd0:    return 1'b1;
            2'd1:    return ~count[0];
            2'd2:    return count[1:0] == 2'b00;
            default: return count == 3'b000;
        endcase
    endfunction

    // sampling rate, one clock in 2**rate, and the denials seen at it
    logic [1:0] rate;
    logic [2:0] denials;

    wire sampled = picked(phase, rate);
    wire last_denial = denials == 3'd7;

    // a denial at the slowest rate changes nothing, so that decision gets no clock
    wire counted = sampled & ready & (req | rate != 2'd3);

    wire [1:0] rate_next    = req ? 2'd0 : rate + {1'b0, last_denial};
    wire [2:0] denials_next = req ? 3'd0 : denials + 3'd1;

    wire count_clock;

    sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(clk), .GATE(counted), .GCLK(count_clock));

    always_ff @(posedge count_clock or negedge running)
        if (!running) begin
            rate    <= 2'd0;
            denials <= 3'd0;
        end else begin
            rate    <= rate_next;
            denials <= denials_next;
        end

    // the clock gates latch these while clk is low, so req has half a cycle to settle
    assign sample  = picked(phase + 3'd1, counted ? rate_next : rate);
    assign gate_en = req & mask & sampled;
    assign ldo_en  = running;

endmodule
