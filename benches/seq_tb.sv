// velsense_seq self-checking testbench

`timescale 1ns / 1ps

module velsense_seq_tb;

    localparam real PERIOD       = 20.0;
    localparam int  RUN_EARLIEST = 7;
    localparam int  RUN_LATEST   = 28;
    localparam real RUN_TYPICAL  = 230.5;
    localparam real RUN_FALL     = 10.0;
    localparam real FOREVER      = 1.0e9;

    typedef enum {EXPECT_SAMPLE, EXPECT_FAULT, EXPECT_ABORT} outcome_t;
    typedef enum {RUN_NORMAL, RUN_ABSENT, RUN_STUCK} run_mode_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake = 1'b0;
    logic       run = 1'b0;
    logic [7:0] settle_cycles = 8'd100;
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

    // Tally
    int    failures = 0;
    int    checks = 0;
    string case_name = "reset";

    task automatic fail(string message);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.3f ns in %s: %s", $realtime, case_name, message);
        else if (failures == 41)
            $display("further failures are counted but not listed");
    endtask

    // Case settings, read by the RUN model and run_case
    int        case_cycles;
    run_mode_t run_mode;
    real       run_delay;
    real       dip_at;
    real       dip_width;
    int        drop_clock;
    real       drop_offset;
    real       drop_width;
    int        fall_clock;
    real       fall_offset;
    int        reset_clock;
    real       reset_offset;
    real       wake_phase = 3.5;

    task automatic defaults(int cycles = 100);
        case_cycles  = cycles;
        run_mode     = RUN_NORMAL;
        run_delay    = RUN_TYPICAL;
        dip_at       = 0.0;
        dip_width    = 0.0;
        drop_clock   = -1;
        drop_offset  = 0.0;
        drop_width   = 0.0;
        fall_clock   = -1;
        fall_offset  = 0.0;
        reset_clock  = -1;
        reset_offset = 0.0;
    endtask

    // Model the channel's RUN
    // RUN rises run_delay after en, may dip at dip_at (measured from en) for
    // dip_width, and falls RUN_FALL after en falls. A stuck RUN ignores en.
    int run_generation = 0;

    task automatic raise_run(int generation);
        #(run_delay);
        if (generation != run_generation) return;
        run = 1'b1;
        if (dip_width > 0.0) begin
            #(dip_at - run_delay);
            if (generation != run_generation) return;
            run = 1'b0;
            if (dip_width >= FOREVER) return;
            #(dip_width);
            if (generation != run_generation) return;
            run = 1'b1;
        end
    endtask

    task automatic drop_run(int generation);
        #(RUN_FALL);
        if (generation == run_generation) run = 1'b0;
    endtask

    always @(posedge en) begin
        run_generation++;
        if (run_mode == RUN_NORMAL) begin
            fork
                raise_run(run_generation);
            join_none
        end
    end

    always @(negedge en) begin
        run_generation++;
        if (run_mode != RUN_STUCK) begin
            fork
                drop_run(run_generation);
            join_none
        end
    end

    // Reference model, advanced at every rising clock edge
    logic [1:0] model_reset;
    logic [1:0] model_wake;
    logic [1:0] model_run;
    logic       model_en;
    logic       model_sample;
    logic       model_ready;
    logic       model_fault;
    logic       model_strobed;
    int         model_clock;
    int         model_cycles;
    int         model_run_first;
    logic       model_run_lost;
    int         model_after;

    task automatic model_clear();
        model_wake      = 2'b00;
        model_run       = 2'b00;
        model_en        = 1'b0;
        model_sample    = 1'b0;
        model_ready     = 1'b0;
        model_fault     = 1'b0;
        model_strobed   = 1'b0;
        model_clock     = 0;
        model_cycles    = 0;
        model_run_first = 0;
        model_run_lost  = 1'b0;
        model_after     = 0;
    endtask

    task automatic model_step(logic awake, logic run_high);
        if (!model_en) begin
            // Wake on the synchronised wake
            if (awake) begin
                model_en        = 1'b1;
                model_fault     = 1'b0;
                model_clock     = 0;
                model_cycles    = settle_cycles;
                model_run_first = 0;
                model_run_lost  = 1'b0;
                if (model_cycles == 0) begin
                    model_ready = 1'b1;
                    model_fault = 1'b1;
                end
            end
        end else if (model_strobed) begin
            // Hold en through the strobe and one clock after it
            model_after++;
            if (model_after == 1) begin
                model_sample = 1'b0;
                model_ready  = awake;
            end else if (!awake || !model_ready) begin
                model_en      = 1'b0;
                model_ready   = 1'b0;
                model_strobed = 1'b0;
            end
        end else if (model_ready) begin
            // Wait for wake to fall after a fault
            if (!awake) begin
                model_en    = 1'b0;
                model_ready = 1'b0;
            end
        end else if (!awake) begin
            model_en = 1'b0;
        end else begin
            // Count, watching the synchronised run
            model_clock++;
            if (run_high && model_run_first == 0) model_run_first = model_clock;
            if (!run_high && model_run_first != 0) model_run_lost = 1'b1;
            if (model_clock == model_cycles) begin
                model_ready = 1'b1;
                if (model_run_first >= RUN_EARLIEST && model_run_first <= RUN_LATEST
                        && !model_run_lost) begin
                    model_sample  = 1'b1;
                    model_strobed = 1'b1;
                    model_after   = 0;
                end else begin
                    model_fault = 1'b1;
                end
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset = 2'b00;
            model_clear();
        end else begin
            logic released;
            logic awake;
            logic run_high;
            released = model_reset[1];
            awake    = model_wake[1];
            run_high = model_run[1];
            model_reset = {model_reset[0], 1'b1};
            if (released) begin
                model_run  = model_en ? {model_run[0], run} : 2'b00;
                model_wake = {model_wake[0], wake};
                model_step(awake, run_high);
            end
        end
    end

    // Compare with the model at every falling clock edge
    logic reset_seen = 1'b0;
    logic fault_before = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk) begin
        if (reset_seen) begin
            checks++;
            if ({en, sample, ready, fault} !== {model_en, model_sample, model_ready, model_fault})
                fail($sformatf("en, sample, ready, fault %b%b%b%b against the model's %b%b%b%b",
                               en, sample, ready, fault,
                               model_en, model_sample, model_ready, model_fault));
            if (sample === 1'b1 && fault === 1'b1) fail("sample and fault together");
            if (fault === 1'b1 && fault_before !== 1'b1 && ready !== 1'b1) fail("fault rose without ready");
            fault_before = fault;
        end
    end

    // Check that en moves only on clock edges
    realtime last_edge = -1.0;

    always @(posedge clk) last_edge = $realtime;

    always @(en) begin
        if (reset_seen && rst_n === 1'b1) begin
            checks++;
            if ($realtime != last_edge) fail("en moved between clock edges");
        end
    end

    // Check every strobe against settle_cycles clocks of uninterrupted en
    realtime en_rose_at = 0.0;
    int      captured = 0;
    realtime sample_at = 0.0;
    logic    strobed = 1'b0;
    int      case_strobes = 0;
    int      case_readies = 0;

    always @(posedge en) begin
        en_rose_at = $realtime;
        captured   = settle_cycles;
        strobed    = 1'b0;
    end

    always @(posedge sample) begin
        if (rst_n === 1'b1) begin
            checks++;
            case_strobes++;
            strobed   = 1'b1;
            sample_at = $realtime;
            if (en !== 1'b1)
                fail("sample without en");
            else if ($realtime - en_rose_at < captured * PERIOD - 0.01
                     || $realtime - en_rose_at > captured * PERIOD + 0.01)
                fail($sformatf("sample %0.3f ns after en, settle_cycles %0d captured",
                               $realtime - en_rose_at, captured));
        end
    end

    always @(posedge ready) if (rst_n === 1'b1) case_readies++;

    // Check that en holds until one clock after sample falls
    always @(negedge en) begin
        if (reset_seen && rst_n === 1'b1 && strobed) begin
            checks++;
            if ($realtime < sample_at + 2 * PERIOD - 0.01)
                fail($sformatf("en fell %0.3f ns after the strobe", $realtime - sample_at));
        end
    end

    // Wait for a level on en, a clock at a time
    task automatic wait_en(input logic level, input int limit, output logic seen);
        for (int k = 0; k < limit && en !== level; k++) @(negedge clk);
        seen = (en === level);
    endtask

    // Schedule an event a number of clocks after en rose
    task automatic wait_until(realtime edge0, int clock, real offset);
        realtime target;
        target = edge0 + clock * PERIOD + offset;
        if (target > $realtime) #(target - $realtime);
    endtask

    // Run one wake with the current settings
    task automatic run_case(string name, outcome_t outcome);
        realtime edge0;
        logic    seen;
        int      failed_before;
        string   verdict;

        case_name    = name;
        failed_before = failures;
        case_strobes = 0;
        case_readies = 0;
        settle_cycles = case_cycles;
        if (run_mode == RUN_STUCK) run = 1'b1;

        // Raise wake at this case's phase of the clock
        @(posedge clk);
        #(wake_phase);
        wake = 1'b1;
        wake_phase = wake_phase + 5.3;
        if (wake_phase >= PERIOD - 0.5) wake_phase = wake_phase - PERIOD + 1.0;

        wait_en(1'b1, 6, seen);
        if (!seen) fail("en never rose");
        edge0 = en_rose_at;

        // Drop wake, reset or let wake fall at their clocks
        fork
            if (drop_clock >= 0) begin
                wait_until(edge0, drop_clock, drop_offset);
                wake = 1'b0;
                settle_cycles = ~case_cycles[7:0];
                #(drop_width);
                settle_cycles = case_cycles;
                wake = 1'b1;
            end
            if (reset_clock >= 0) begin
                wait_until(edge0, reset_clock, reset_offset);
                rst_n = 1'b0;
                #1;
                checks++;
                if ({en, sample, ready, fault} !== 4'b0000) fail("outputs not cleared by reset");
                #(1.5 * PERIOD);
                rst_n = 1'b1;
            end
            if (fall_clock >= 0) begin
                wait_until(edge0, fall_clock, fall_offset);
                wake = 1'b0;
                settle_cycles = ~case_cycles[7:0];
            end
        join

        // Hold wake until the last count has ended, then let it fall
        if (fall_clock < 0) begin
            for (int k = 0; k < 600; k++) begin
                @(negedge clk);
                if (en === 1'b1 && $realtime > en_rose_at + (case_cycles + 8) * PERIOD) break;
            end
            @(posedge clk);
            #(wake_phase);
            wake = 1'b0;
            settle_cycles = ~case_cycles[7:0];
        end
        wait_en(1'b0, 8, seen);
        if (!seen) fail("en never fell");
        repeat (4) @(negedge clk);
        run = 1'b0;

        // Judge the outcome
        checks++;
        case (outcome)
            EXPECT_SAMPLE: if (case_strobes < 1 || fault !== 1'b0)
                fail($sformatf("expected a sample, saw %0d strobes and fault %b", case_strobes, fault));
            EXPECT_FAULT: if (case_strobes != 0 || case_readies < 1 || fault !== 1'b1)
                fail($sformatf("expected a fault, saw %0d strobes, %0d ready and fault %b",
                               case_strobes, case_readies, fault));
            EXPECT_ABORT: if (case_strobes != 0 || case_readies != 0 || fault !== 1'b0)
                fail($sformatf("expected an abort, saw %0d strobes, %0d ready and fault %b",
                               case_strobes, case_readies, fault));
        endcase
        verdict = failures == failed_before ? "ok" : "FAILED";
        $display("case %s: %0d strobes, fault %b, %s", name, case_strobes, fault, verdict);
    endtask

    // Cases
    int  counts[4] = '{1, 90, 99, 100};
    real widths[5] = '{5.0, 10.0, 15.0, 20.0, 40.0};
    real sides[2] = '{-5.0, 5.0};

    // Stop a run that hangs
    initial begin
        #(2000000.0);
        $fatal(1, "testbench did not finish in 2 ms");
    end

    initial begin
        real width;
        real offsets[3];

        // Assert reset, then release it between clock edges
        #1 rst_n = 1'b0;
        #(3 * PERIOD + 7.2) rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Plain wakes
        defaults();
        run_case("plain", EXPECT_SAMPLE);
        run_case("plain again", EXPECT_SAMPLE);

        // Wake dropouts at counts 1, 90, 99 and 100 (R2)
        foreach (widths[w]) begin
            width = widths[w];
            if (width < PERIOD) begin
                offsets[0] = -width - 3.0;
                offsets[1] = -width / 2.0;
                offsets[2] = 3.0;
            end else begin
                offsets[0] = -width + 3.0;
                offsets[1] = -width / 2.0 - 1.5;
                offsets[2] = -3.0;
            end
            foreach (counts[c]) begin
                foreach (offsets[p]) begin
                    defaults();
                    drop_clock  = counts[c];
                    drop_offset = offsets[p];
                    drop_width  = width;
                    run_case($sformatf("dropout %0.0f ns at count %0d, %0.1f ns from the edge",
                                       width, counts[c], offsets[p]), EXPECT_SAMPLE);
                end
            end
        end

        // Dropouts of 10 ns at each clock around the count's end and the strobe (C12)
        for (int k = 96; k <= 104; k++) begin
            foreach (sides[s]) begin
                defaults();
                drop_clock  = k;
                drop_offset = sides[s];
                drop_width  = 10.0;
                run_case($sformatf("dropout 10 ns at clock %0d, %0.1f ns from the edge", k, drop_offset),
                         EXPECT_SAMPLE);
            end
        end

        // Captured settle_cycles, changed only while wake is low (R3)
        // With RUN at 230.5 ns the synchronised run is first high at clock 14.
        defaults(0);   run_case("settle_cycles 0", EXPECT_FAULT);
        defaults(255); run_case("settle_cycles 255", EXPECT_SAMPLE);
        defaults(37);  run_case("settle_cycles 37", EXPECT_SAMPLE);
        defaults(1);   run_case("settle_cycles 1", EXPECT_FAULT);
        defaults(14);  run_case("settle_cycles 14, run first high at the last clock", EXPECT_SAMPLE);
        defaults(13);  run_case("settle_cycles 13, count ends before run", EXPECT_FAULT);
        defaults(8);   run_case("settle_cycles 8", EXPECT_FAULT);
        defaults(0);   run_case("settle_cycles 0 after a fault", EXPECT_FAULT);
        defaults(200); run_case("settle_cycles 200 after a fault", EXPECT_SAMPLE);
        defaults(100); run_case("settle_cycles 100", EXPECT_SAMPLE);

        // Wake falling at each clock around the strobe (S2)
        // A fall first sampled at clock k reaches the count at clock k + 2.
        for (int k = 95; k <= 104; k++) begin
            foreach (sides[s]) begin
                defaults();
                fall_clock  = k;
                fall_offset = sides[s];
                run_case($sformatf("wake falls %0.1f ns from clock %0d", fall_offset, k),
                         k + s >= 99 ? EXPECT_SAMPLE : EXPECT_ABORT);
            end
        end

        // RUN absent, early, late, stuck and lost (A1, A3)
        defaults(); run_mode = RUN_ABSENT;  run_case("run absent", EXPECT_FAULT);
        defaults(); run_mode = RUN_STUCK;   run_case("run stuck high", EXPECT_FAULT);
        defaults(); run_delay = 30.5;       run_case("run at 30.5 ns", EXPECT_FAULT);
        defaults(); run_delay = 700.5;      run_case("run at 700.5 ns", EXPECT_FAULT);
        defaults(); run_delay = 1500.5;     run_case("run at 1500.5 ns", EXPECT_FAULT);
        defaults(); run_delay = 174.5;      run_case("run at 174.5 ns, fastest corner", EXPECT_SAMPLE);
        defaults(); run_delay = 394.5;      run_case("run at 394.5 ns, slowest corner", EXPECT_SAMPLE);
        defaults(); dip_at = 1000.5; dip_width = FOREVER;
        run_case("run lost at 1000.5 ns", EXPECT_FAULT);
        defaults(); dip_at = 1005.0; dip_width = 10.0;
        run_case("run dip of 10 ns between edges", EXPECT_SAMPLE);
        defaults(); dip_at = 995.0; dip_width = 10.0;
        run_case("run dip of 10 ns across an edge", EXPECT_FAULT);
        defaults(); dip_at = 600.5; dip_width = 30.0;
        run_case("run dip of 30 ns", EXPECT_FAULT);
        defaults(); dip_at = 97 * PERIOD - 5.0; dip_width = 10.0;
        run_case("run dip across clock 97", EXPECT_FAULT);
        defaults(); dip_at = 98 * PERIOD - 5.0; dip_width = 10.0;
        run_case("run dip across clock 98", EXPECT_FAULT);

        // A dip first sampled at clock 99 reaches the count after the strobe
        defaults(); dip_at = 99 * PERIOD - 5.0; dip_width = 10.0;
        run_case("run dip across clock 99", EXPECT_SAMPLE);

        // RUN just inside and just outside each window bound
        defaults(); run_delay = (RUN_EARLIEST - 3) * PERIOD + 1.0;
        run_case("run just inside the early bound", EXPECT_SAMPLE);
        defaults(); run_delay = (RUN_EARLIEST - 3) * PERIOD - 1.0;
        run_case("run just outside the early bound", EXPECT_FAULT);
        defaults(); run_delay = (RUN_LATEST - 2) * PERIOD - 1.0;
        run_case("run just inside the late bound", EXPECT_SAMPLE);
        defaults(); run_delay = (RUN_LATEST - 2) * PERIOD + 1.0;
        run_case("run just outside the late bound", EXPECT_FAULT);
        defaults(RUN_LATEST); run_delay = (RUN_LATEST - 2) * PERIOD - 1.0;
        run_case("run at the late bound, count ends there", EXPECT_SAMPLE);

        // A one-clock dropout after the strobe, with RUN still falling
        defaults(); drop_clock = 102; drop_offset = -5.0; drop_width = 10.0;
        run_case("dropout after the strobe", EXPECT_SAMPLE);

        // Asynchronous reset during the count and under the strobe
        defaults(); reset_clock = 50;  reset_offset = 3.0;
        run_case("reset during the count", EXPECT_SAMPLE);
        defaults(); reset_clock = 100; reset_offset = 3.0;
        run_case("reset under the strobe", EXPECT_SAMPLE);
        defaults(); run_mode = RUN_ABSENT; reset_clock = 120; reset_offset = 3.0;
        run_case("reset after a fault", EXPECT_FAULT);

        $display("seq_tb done: %0d failures in %0d checks", failures, checks);
        $finish;
    end

endmodule
