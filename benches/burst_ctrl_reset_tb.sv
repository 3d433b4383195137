`timescale 1ns / 1ps

module burst_ctrl_reset_tb;

    parameter int SEED = 5;

    localparam real HALF = 66.67 / 2;

    logic clk = 1'b0;
    logic en;
    logic req = 1'b0;
    wire gate_en, ldo_en, ready, sample;

    burst_ctrl dut (.clk, .en, .req, .gate_en, .ldo_en, .ready, .sample);

    // registers and en start unknown, and en is driven low 1 ns later, as it is while the supplies rise
    logic [3:0] unknown = 4'b0000;
    int samples = 0;
    int seed = SEED;

    task automatic observe();
        logic [3:0] outputs;
        outputs = {gate_en, ldo_en, ready, sample};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    endtask

    task automatic run(int clocks);
        repeat (clocks) begin
            #(HALF / 2) clk = 1'b1;
            #(HALF / 2) observe();
            #(HALF / 2) clk = 1'b0;
            #(HALF / 4) req = $dist_uniform(seed, 0, 1);
            #(HALF / 4) observe();
        end
    endtask

    initial begin
        #1 en = 1'b0;
        run(3);
        #(HALF / 3) en = 1'b1;
        run(48);
        $display("reset_unknowns = %0d", $countones(unknown));
        $display("reset_samples = %0d", samples);
        if (unknown[3]) $display("gate_en stayed unknown");
        if (unknown[2]) $display("ldo_en stayed unknown");
        if (unknown[1]) $display("ready stayed unknown");
        if (unknown[0]) $display("sample stayed unknown");
        $finish;
    end

endmodule
