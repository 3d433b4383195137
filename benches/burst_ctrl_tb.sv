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
    wire gate_en, ldo_en, ready, sample;

    burst_ctrl dut (.clk, .en, .req, .gate_en, .ldo_en, .ready, .sample);

    // the comparator's clock gate, the same cell as on the chip
    wire comparator_clock;

    sky130_fd_sc_hd__dlclkp_1 comparator_gate (.CLK(clk), .GATE(sample), .GCLK(comparator_clock));

    initial forever #(HALF) clk = ~clk;

    // en starts unknown, as the registers do, and is driven low 1 ns later
    initial #1 en = 1'b0;

    // reference model
    int synced = 0;
    int cycle = 0;
    int phase = 0;
    int rate = 0;
    int denials = 0;

    always @(posedge clk or negedge en)
        if (!en) begin
            synced <= 0;
            cycle <= 0;
        end else if (synced < 2) begin
            synced <= synced + 1;
        end else if (cycle < 32) begin
            cycle <= cycle + 1;
        end

    // sampling, one clock in 2**rate once ready, where the low rate bits of the phase are all one
    function automatic logic picked(int count, int level);
        return count % (1 << level) == (1 << level) - 1;
    endfunction

    function automatic int rate_after(int level, int seen, logic request);
        if (request) return 0;
        if (level < 3 && seen == 7) return level + 1;
        return level;
    endfunction

    // the mask register leaves reset at 0, so the first cycle after release is never granted
    function automatic logic allowed(int clocks);
        if (clocks >= 32) return 1'b1;
        if (clocks >= 16) return clocks % 2 == 0;
        return clocks > 0 && clocks % 4 == 0;
    endfunction

    wire model_ldo_en = synced == 2;
    wire model_ready = model_ldo_en && cycle == 32;
    wire model_sampled = picked(phase, rate);
    wire model_gate_en = req && model_ldo_en && allowed(cycle) && model_sampled;

    always @(posedge clk or negedge en)
        if (!en || synced < 2) begin
            phase <= 0;
            rate <= 0;
            denials <= 0;
        end else begin
            phase <= (phase + 1) % 8;
            if (model_ready && model_sampled) begin
                rate <= rate_after(rate, denials, req);
                if (req) denials <= 0;
                else if (rate < 3) denials <= (denials + 1) % 8;
            end
        end

    // whether the next clock is sampled, with the count held and the rate full before release
    function automatic logic next_sampled();
        if (!model_ldo_en) return 1'b1;
        if (!(model_ready && model_sampled)) return picked(phase + 1, rate);
        return picked(phase + 1, rate_after(rate, denials, req));
    endfunction

    // checks, 1 ns before every clock edge
    int checks = 0;
    int failures = 0;

    task automatic compare(string name, logic seen, logic wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns: %s is %b, the model has %b (en %b, req %b, cycle %0d, rate %0d, phase %0d)",
                         $realtime, name, seen, wanted, en, req, cycle, rate, phase);
        end
    endtask

    initial begin
        #(HALF - 1.0);
        forever begin
            compare("gate_en", gate_en, model_gate_en);
            compare("ldo_en", ldo_en, model_ldo_en);
            compare("ready", ready, model_ready);
            compare("sample", sample, next_sampled());
            #(HALF);
        end
    end

    // coverage
    int soft_starts = 0;
    int early_drops = 0;
    int glitches = 0;
    int grants[3] = '{0, 0, 0};
    int drops[4] = '{0, 0, 0, 0};
    int requests[4] = '{0, 0, 0, 0};
    int strays = 0;

    always @(posedge model_ready) soft_starts++;
    always @(negedge en) if (synced > 0 && !model_ready) early_drops++;
    always @(negedge en) if (model_ready) drops[rate]++;
    always @(posedge clk) if (model_gate_en) grants[cycle < 16 ? 0 : (cycle < 32 ? 1 : 2)]++;
    always @(posedge clk) if (model_ready && model_sampled && req) requests[rate]++;
    always @(posedge clk) if (model_ready && !model_sampled && req) strays++;

    // requests, changed after each sampled falling edge as the comparator's latch does
    int request_seed = SEED;
    int demand = 500;
    logic stray = 1'b0;
    logic clocked = 1'b0;

    always @(posedge comparator_clock) clocked = 1'b1;

    // in stray spells req also moves after unsampled edges, which the comparator never does,
    // to show that only sampled decisions are granted
    always @(negedge clk) begin
        if (clocked || stray) begin
            clocked = 1'b0;
            #($dist_uniform(request_seed, 500, 5000) / 1000.0);
            req = $dist_uniform(request_seed, 0, 999) < demand;
        end
    end

    // demand in tenths of a percent, from long runs of denials to a request at every decision
    int demand_seed = SEED + 1;
    int demands[6] = '{0, 20, 50, 250, 600, 1000};

    initial forever begin
        repeat ($dist_uniform(demand_seed, 64, 512)) @(posedge clk);
        demand = demands[$dist_uniform(demand_seed, 0, 5)];
        stray = $dist_uniform(demand_seed, 0, 4) == 0;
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
        int unseen;
        repeat (CLOCKS) @(posedge clk);
        #(HALF / 2);
        unseen = 0;
        for (int level = 0; level < 4; level++)
            if (drops[level] == 0 || requests[level] == 0) unseen++;
        if (soft_starts == 0 || early_drops == 0 || glitches == 0 || grants[0] == 0 || grants[1] == 0 ||
            grants[2] == 0 || unseen > 0 || strays == 0) begin
            failures++;
            $display("coverage missed: soft starts %0d, early drops %0d, glitches %0d, grants %0d %0d %0d, %0d rates unseen, strays %0d",
                     soft_starts, early_drops, glitches, grants[0], grants[1], grants[2], unseen, strays);
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("soft_starts = %0d", soft_starts);
        $display("early_drops = %0d", early_drops);
        $display("glitches = %0d", glitches);
        $display("grants = %0d %0d %0d", grants[0], grants[1], grants[2]);
        $display("drops = %0d %0d %0d %0d", drops[0], drops[1], drops[2], drops[3]);
        $display("requests = %0d %0d %0d %0d", requests[0], requests[1], requests[2], requests[3]);
        $display("strays = %0d", strays);
        $finish;
    end

endmodule
