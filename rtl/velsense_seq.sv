// velsense wake sequencer

`timescale 1ns / 1ps

module velsense_seq #(
    // Clocks after en rises (the edge that raises en is clock 0) inside which
    // the synchronised run must first be seen high
    parameter int unsigned RUN_EARLIEST = 7,
    parameter int unsigned RUN_LATEST   = 28
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       run,
    input  logic [7:0] settle_cycles,
    output logic       en,
    output logic       sample,
    output logic       ready,
    output logic       fault
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] COUNT  = 2'd1;
    localparam logic [1:0] STROBE = 2'd2;
    localparam logic [1:0] DONE   = 2'd3;

    localparam int unsigned CLOCK_WIDTH = $clog2(RUN_LATEST + 2);
    localparam logic [CLOCK_WIDTH-1:0] CLOCK_LIMIT = CLOCK_WIDTH'(RUN_LATEST + 1);

    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic [1:0]             wake_sync;
    logic                   awake;
    logic [1:0]             run_sync;
    logic                   run_high;
    logic [1:0]             state;
    logic                   tail;
    logic [7:0]             remaining;
    logic [CLOCK_WIDTH-1:0] clocks;
    logic                   run_rose;
    logic                   run_error;
    logic                   in_window;
    logic                   run_miss;
    logic                   run_valid;

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise wake
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) wake_sync <= 2'b00;
        else          wake_sync <= {wake_sync[0], wake};
    end

    assign awake = wake_sync[1];

    // Synchronise run
    // The synchroniser is cleared while en is low, so a new wake never sees
    // the run of the one before it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)  run_sync <= 2'b00;
        else if (!en)  run_sync <= 2'b00;
        else           run_sync <= {run_sync[0], run};
    end

    assign run_high = run_sync[1];

    // Judge run at this clock
    // clocks holds the number of the current clock after en rose, and stops
    // one past RUN_LATEST.
    assign in_window = (clocks >= CLOCK_WIDTH'(RUN_EARLIEST)) && (clocks <= CLOCK_WIDTH'(RUN_LATEST));
    assign run_miss  = (run_high && !run_rose && !in_window) || (!run_high && run_rose);
    assign run_valid = (run_high || run_rose) && !(run_error || run_miss);

    // Sequence the wake
    // After a strobe, en is held through the clock in which sample is high
    // and the one after it (tail), because the ADC holds on the rising edge
    // of sample and the amplifier must not power down under the hold.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            tail      <= 1'b0;
            remaining <= 8'd0;
            clocks    <= '0;
            run_rose  <= 1'b0;
            run_error <= 1'b0;
            en        <= 1'b0;
            sample    <= 1'b0;
            ready     <= 1'b0;
            fault     <= 1'b0;
        end else begin
            tail <= 1'b0;

            case (state)
                IDLE: begin
                    if (awake) begin
                        en        <= 1'b1;
                        remaining <= settle_cycles;
                        clocks    <= CLOCK_WIDTH'(1);
                        run_rose  <= 1'b0;
                        run_error <= 1'b0;
                        fault     <= 1'b0;

                        // A count of 0 ends before run can rise
                        if (settle_cycles == 8'd0) begin
                            state <= DONE;
                            ready <= 1'b1;
                            fault <= 1'b1;
                        end else begin
                            state <= COUNT;
                        end
                    end
                end

                COUNT: begin
                    if (!awake) begin
                        state <= IDLE;
                        en    <= 1'b0;
                    end else begin
                        run_rose  <= run_rose || run_high;
                        run_error <= run_error || run_miss;
                        if (clocks != CLOCK_LIMIT) clocks <= clocks + 1'b1;

                        if (remaining != 8'd1) begin
                            remaining <= remaining - 8'd1;
                        end else if (run_valid) begin
                            state  <= STROBE;
                            sample <= 1'b1;
                            ready  <= 1'b1;
                        end else begin
                            state <= DONE;
                            ready <= 1'b1;
                            fault <= 1'b1;
                        end
                    end
                end

                STROBE: begin
                    sample <= 1'b0;
                    ready  <= awake;
                    tail   <= 1'b1;
                    state  <= DONE;
                end

                DONE: begin
                    if (!awake || (tail && !ready)) begin
                        state <= IDLE;
                        en    <= 1'b0;
                        ready <= 1'b0;
                    end
                end

                default: begin
                    state <= IDLE;
                    en    <= 1'b0;
                    ready <= 1'b0;
                end
            endcase
        end
    end

endmodule
