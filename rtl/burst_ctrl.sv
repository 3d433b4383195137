`timescale 1ns / 1ps

module burst_ctrl (
    input  logic clk,
    input  logic en,
    input  logic req,
    output logic gate_en,
    output logic ldo_en,
    output logic ready
);

    // enable synchroniser, cleared at once by en low
    logic [1:0] en_sync;

    always_ff @(posedge clk or negedge en)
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

    always_ff @(posedge clk or negedge running)
        if (!running) begin
            clocks <= 6'd0;
            mask   <= 1'b0;
            ready  <= 1'b0;
        end else begin
            clocks <= clocks_next;
            mask   <= mask_next;
            ready  <= ready_next;
        end

    // the clock gate latches this while clk is low, so req has half a cycle to settle
    assign gate_en = req & mask;
    assign ldo_en  = running;

endmodule
