`timescale 1ns / 1ps

module burst_ctrl_tb;

    parameter int CLOCKS = 20000;
    parameter int SEED = 11;

    localparam real HALF = 66.67 / 2;
    // en moves no closer than this to a clock edge, where the synchroniser would decide by chance
    localparam real GUARD = 3.0;
    localparam int SHOWN = 10;

    logic clk = 1'b0;
    logic en;
    logic req = 1'b0;
    wire gate_en, ldo_en, ready;

    burst_ctrl dut (.clk, .en, .req, .gate_en, .ldo_en, .ready);

    initial forever #(HALF) clk = ~clk;

    // en starts unknown, as the registers do, and is driven low 1 ns later
    initial #1 en = 1'b0;

    // reference model
    int synced = 0;
    int cycle = 0;

    always @(posedge clk or negedge en)
        if (!en) begin
            synced <= 0;
            cycle <= 0;
        end else if (synced < 2) begin
            synced <= synced + 1;
        end else if (cycle < 32) begin
            cycle <= cycle + 1;
        end

    // the mask register leaves reset at 0, so the first cycle after release is never granted
    function automatic logic allowed(int clocks);
        if (clocks >= 32) return 1'b1;
        if (clocks >= 16) return clocks % 2 == 0;
        return clocks > 0 && clocks % 4 == 0;
    endfunction

    wire model_ldo_en = synced == 2;
    wire model_ready = model_ldo_en && cycle == 32;
    wire model_gate_en = req && model_ldo_en && allowed(cycle);

    // checks, 1 ns before every clock edge
    int checks = 0;
    int failures = 0;

    task automatic compare(string name, logic seen, logic wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns: %s is %b, the model has %b (en %b, req %b, cycle %0d)",
                         $realtime, name, seen, wanted, en, req, cycle);
        end
    endtask

    initial begin
        #(HALF - 1.0);
        forever begin
            compare("gate_en", gate_en, model_gate_en);
            compare("ldo_en", ldo_en, model_ldo_en);
            compare("ready", ready, model_ready);
            #(HALF);
        end
    end

    // coverage
    int soft_starts = 0;
    int early_drops = 0;
    int glitches = 0;
    int grants[3] = '{0, 0, 0};

    always @(posedge model_ready) soft_starts++;
    always @(negedge en) if (synced > 0 && !model_ready) early_drops++;
    always @(posedge clk) if (model_gate_en) grants[cycle < 16 ? 0 : (cycle < 32 ? 1 : 2)]++;

    // requests, changed after each falling edge as the comparator's latch does
    int request_seed = SEED;
    int demand = 50;

    always @(negedge clk) begin
        #($dist_uniform(request_seed, 500, 5000) / 1000.0);
        req = $dist_uniform(request_seed, 0, 99) < demand;
    end

    int demand_seed = SEED + 1;
    int demands[4] = '{0, 25, 60, 100};

    initial forever begin
        repeat ($dist_uniform(demand_seed, 64, 512)) @(posedge clk);
        demand = demands[$dist_uniform(demand_seed, 0, 3)];
    end

    // enable, with early drops and glitches shorter than a clock
    int enable_seed = SEED + 2;

    function automatic real offset(real low);
        return low + $dist_uniform(enable_seed, 0, 10000) / 10000.0 * (HALF - GUARD - low);
    endfunction

    task automatic settle(int clocks);
        repeat (clocks) @(posedge clk);
        @(clk);
        #(offset(GUARD));
    endtask

    task automatic pulse(logic level);
        real start, finish;
        @(clk);
        start = offset(GUARD);
        #(start);
        en = level;
        glitches++;
        if (start < HALF - GUARD - 1.0 && $dist_uniform(enable_seed, 0, 1) == 0) begin
            finish = offset(start + 0.5);
            #(finish - start);
        end else begin
            @(clk);
            #(offset(GUARD));
        end
        en = !level;
    endtask

    task automatic glitch(logic level, int percent, int longest);
        if ($dist_uniform(enable_seed, 0, 99) < percent) begin
            pulse(level);
            settle($dist_uniform(enable_seed, 0, longest));
        end
    endtask

    initial forever begin
        settle($dist_uniform(enable_seed, 1, 20));
        glitch(1'b1, 30, 4);
        en = 1'b1;
        if ($dist_uniform(enable_seed, 0, 99) < 40)
            settle($dist_uniform(enable_seed, 0, 34));
        else
            settle($dist_uniform(enable_seed, 40, 300));
        glitch(1'b0, 20, 60);
        en = 1'b0;
    end

    // summary
    initial begin
        repeat (CLOCKS) @(posedge clk);
        #(HALF / 2);
        if (soft_starts == 0 || early_drops == 0 || glitches == 0 || grants[0] == 0 || grants[1] == 0 ||
            grants[2] == 0) begin
            failures++;
            $display("coverage missed: soft starts %0d, early drops %0d, glitches %0d, grants %0d %0d %0d",
                     soft_starts, early_drops, glitches, grants[0], grants[1], grants[2]);
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("soft_starts = %0d", soft_starts);
        $display("early_drops = %0d", early_drops);
        $display("glitches = %0d", glitches);
        $display("grants = %0d %0d %0d", grants[0], grants[1], grants[2]);
        $finish;
    end

endmodule
