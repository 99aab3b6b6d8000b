// velsense wake sequencer

`timescale 1ns / 1ps

module velsense_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [7:0] settle_cycles,
    output logic       en,
    output logic       sample,
    output logic       ready
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] COUNT  = 2'd1;
    localparam logic [1:0] STROBE = 2'd2;
    localparam logic [1:0] RUN    = 2'd3;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] wake_sync;
    logic       awake;
    logic [1:0] state;
    logic       tail;
    logic [7:0] remaining;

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

    // Sequence the wake
    // After a strobe, en is held through the clock in which sample is high
    // and the one after it (tail), because the ADC holds on the rising edge
    // of sample and the amplifier must not power down under the hold.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            tail      <= 1'b0;
            remaining <= 8'd0;
            en        <= 1'b0;
            sample    <= 1'b0;
            ready     <= 1'b0;
        end else begin
            tail <= 1'b0;

            case (state)
                IDLE: begin
                    if (awake) begin
                        en        <= 1'b1;
                        remaining <= settle_cycles;
                        if (settle_cycles == 8'd0) begin
                            state  <= STROBE;
                            sample <= 1'b1;
                            ready  <= 1'b1;
                        end else begin
                            state <= COUNT;
                        end
                    end
                end

                COUNT: begin
                    if (!awake) begin
                        state <= IDLE;
                        en    <= 1'b0;
                    end else if (remaining == 8'd1) begin
                        state  <= STROBE;
                        sample <= 1'b1;
                        ready  <= 1'b1;
                    end else begin
                        remaining <= remaining - 8'd1;
                    end
                end

                STROBE: begin
                    sample <= 1'b0;
                    ready  <= awake;
                    tail   <= 1'b1;
                    state  <= RUN;
                end

                RUN: begin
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
