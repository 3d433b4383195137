`timescale 1ns / 1ps

module burst_ctrl_idle_tb;

    localparam real HALF = 66.67 / 2;
    localparam real PERIOD = 2 * HALF;
    // a whole number of slowest-rate periods
    localparam int WINDOW = 800;
    // ready, then 8 + 16 + 32 clocks of denials to the slowest rate, with room to spare
    localparam int SLOWEST = 100;

    logic clk = 1'b0;
    logic en;
    logic req = 1'b0;
    wire gate_en, ldo_en, ready, sample;

    burst_ctrl dut (.clk, .en, .req, .gate_en, .ldo_en, .ready, .sample);

    initial forever #(HALF) clk = ~clk;

    string vcd;
    string window;
    int samples = 0;
    int grants = 0;

    always @(posedge clk) begin
        samples += sample === 1'b1;
        grants += gate_en === 1'b1;
    end

    // the dump opens a quarter period before a rising edge and closes a whole number of periods later
    task automatic record(int clocks);
        @(negedge clk);
        #(HALF / 2);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        samples = 0;
        grants = 0;
        #(clocks * PERIOD);
        $dumpflush;
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd) || !$value$plusargs("window=%s", window))
            $fatal(1, "give +vcd=FILE and +window=idle or +window=soft_start");

        // en starts unknown and is driven low, so the asynchronous clears see an edge
        #1 en = 1'b0;
        repeat (3) @(posedge clk);

        if (window == "soft_start") begin
            // a discharged rail asks at every decision, and soft start paces the grants
            req = 1'b1;
            @(negedge clk);
            #(HALF / 2) en = 1'b1;
            fork
                record(36);
                @(posedge ready);
            join
            if (!ready || grants == 0)
                $fatal(1, "soft start did not end within the window (%0d grants)", grants);
        end else if (window == "idle") begin
            @(negedge clk);
            #(HALF / 2) en = 1'b1;
            @(posedge ready);
            repeat (SLOWEST) @(posedge clk);
            record(WINDOW);
            if (samples != WINDOW / 8 || grants != 0)
                $fatal(1, "not at the slowest rate: %0d samples and %0d grants in %0d clocks",
                       samples, grants, WINDOW);
        end else begin
            $fatal(1, "unknown window %s", window);
        end

        $display("window = %s", window);
        $display("clocks = %0d", window == "idle" ? WINDOW : 36);
        $display("samples = %0d", samples);
        $display("grants = %0d", grants);
        $finish;
    end

endmodule
