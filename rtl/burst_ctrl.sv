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

    // phase count, a ripple counter. each upper bit is clocked by the fall of the bit below, so
    // only phase[0] runs at 15 MHz. the count settles within a few ns of the rising edge, long
    // before the clock gates open
    logic [2:0] phase;

    always_ff @(posedge clk or negedge running)
        if (!running) phase[0] <= 1'b0;
        else          phase[0] <= ~phase[0];

    always_ff @(negedge phase[0] or negedge running)
        if (!running) phase[1] <= 1'b0;
        else          phase[1] <= ~phase[1];

    always_ff @(negedge phase[1] or negedge running)
        if (!running) phase[2] <= 1'b0;
        else          phase[2] <= ~phase[2];

    // sampling rate and denials, clocked on counted decisions only
    logic [2:0] rate_mask;
    logic [2:0] denials;

    wire sampled;
    wire last_denial = &denials;

    // a denial at the slowest rate changes nothing, so that decision gets no clock
    wire counted = sampled & ready & (req | ~rate_mask[2]);

    wire [2:0] rate_mask_next = req ? 3'b000 : last_denial ? {rate_mask[1:0], 1'b1} : rate_mask;
    wire [2:0] denials_next   = req ? 3'd0 : denials + 3'd1;

    wire count_clock;

    sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(clk), .GATE(counted), .GCLK(count_clock));

    always_ff @(posedge count_clock or negedge running)
        if (!running) begin
            rate_mask <= 3'b000;
            denials   <= 3'd0;
        end else begin
            rate_mask <= rate_mask_next;
            denials   <= denials_next;
        end

    // decodes of the phase under the rate mask (000 full, 001 half, 011 quarter, 111 eighth).
    // a clock is sampled when its masked phase bits are all one. the ripple passes only through
    // states with phase[0] low, so sampled does not glitch, while sample can.
    // the decodes are placed as cells. left to synthesis, phase[0] reached several gates that
    // each toggled at 15 MHz in the slowest rate, and the clock tree step cloned the inverters
    // it put on phase[1] and phase[2] for every load, since those bits clock the ripple
    wire [2:0] rate_mask_coming = counted ? rate_mask_next : rate_mask;
    wire upper_set;
    wire upper_coming;

    sky130_fd_sc_hd__o22a_1 upper_decode (.A1(phase[1]), .A2(~rate_mask[1]), .B1(phase[2]), .B2(~rate_mask[2]),
                                          .X(upper_set));
    sky130_fd_sc_hd__o21a_1 sampled_decode (.A1(phase[0]), .A2(~rate_mask[0]), .B1(upper_set), .X(sampled));

    sky130_fd_sc_hd__o22a_1 upper_coming_decode (.A1(phase[1]), .A2(~rate_mask_coming[1]), .B1(phase[2]),
                                                 .B2(~rate_mask_coming[2]), .X(upper_coming));
    sky130_fd_sc_hd__a21boi_0 sample_decode (.A1(phase[0]), .A2(rate_mask_coming[0]), .B1_N(upper_coming),
                                             .Y(sample));

    // the clock gates latch these while clk is low, so req has half a cycle to settle
    assign gate_en = req & mask & sampled;
    assign ldo_en  = running;

endmodule
