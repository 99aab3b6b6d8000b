// velsense_seq reset test

`timescale 1ns / 1ps

module velsense_seq_reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake;
    logic       run;
    logic [7:0] settle_cycles;
    logic       en;
    logic       sample;
    logic       ready;
    logic       fault;

    velsense_seq dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .wake          (wake),
        .run           (run),
        .settle_cycles (settle_cycles),
        .en            (en),
        .sample        (sample),
        .ready         (ready),
        .fault         (fault)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown outputs at every clock edge once reset has been asserted
    logic reset_seen = 1'b0;
    int   unknown = 0;
    int   checks = 0;

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic count_unknown(string edge_name);
        logic [3:0] outputs;
        int         found;
        if (!reset_seen) return;
        outputs = {en, sample, ready, fault};
        found = 0;
        foreach (outputs[k]) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found++;
        checks++;
        unknown = unknown + found;
        if (found > 0 && unknown <= 20)
            $display("unknown output at %0.3f ns (%s edge): en %b sample %b ready %b fault %b",
                     $realtime, edge_name, en, sample, ready, fault);
    endtask

    always @(posedge clk) count_unknown("rising");
    always @(negedge clk) count_unknown("falling");

    // Model the channel's RUN once reset has been asserted
    logic run_present = 1'b1;

    always @(posedge en) begin
        #(230.5);
        if (en === 1'b1 && run_present) run = 1'b1;
    end

    always @(negedge en) #(10.0) run = 1'b0;

    // Hold wake for a number of clocks, with settle_cycles unknown while it is low
    task automatic wake_for(int cycles, int clocks);
        settle_cycles = cycles;
        #(3.3) wake = 1'b1;
        repeat (clocks) @(posedge clk);
        #(7.1) wake = 1'b0;
        settle_cycles = 8'bx;
        repeat (6) @(posedge clk);
    endtask

    // Stop a run that hangs
    initial begin
        #(100000.0);
        $fatal(1, "reset test did not finish in 100 us");
    end

    initial begin
        // Start with every input but the clock unknown, then assert reset
        #(13.3) rst_n = 1'b0;
        wake = 1'b0;
        run  = 1'b0;
        #(45.0) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        $display("reset released");

        // Wake with a sample, a fault and a count of 0
        wake_for(100, 110);
        $display("sample done");
        run_present = 1'b0;
        wake_for(100, 110);
        run_present = 1'b1;
        $display("fault done");
        wake_for(0, 10);
        $display("count of 0 done");

        // Drop wake for one clock during the count
        settle_cycles = 8'd50;
        #(3.3) wake = 1'b1;
        repeat (30) @(posedge clk);
        #(15.0) wake = 1'b0;
        #(10.0) wake = 1'b1;
        repeat (70) @(posedge clk);
        #(7.1) wake = 1'b0;
        settle_cycles = 8'bx;
        repeat (6) @(posedge clk);
        $display("dropout done");

        // Assert reset during the count and under the strobe
        settle_cycles = 8'd20;
        #(3.3) wake = 1'b1;
        repeat (12) @(posedge clk);
        #(4.0);
        $display("asserting reset with en %b, sample %b", en, sample);
        rst_n = 1'b0;
        #(25.0) rst_n = 1'b1;
        @(posedge sample);
        #(1.0);
        $display("asserting reset with en %b, sample %b", en, sample);
        rst_n = 1'b0;
        #(30.0) rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #(7.1) wake = 1'b0;
        settle_cycles = 8'bx;
        repeat (6) @(posedge clk);
        $display("resets done");

        $display("seq_reset_tb done: %0d unknown outputs in %0d checks", unknown, checks);
        $finish;
    end

endmodule
