`timescale 1ns / 1ps

module shred_ctrl #(
    // ready rises on the 66th edge after reset, at least 2.03 us later, past the 2 us start-up limit
    parameter int START_CYCLES = 66,
    // 10 cycles (312 ns) against 163 ns for the output tone to settle within 0.05 dB at ss_cold
    parameter int SETTLE_CYCLES = 10,
    // 4 cycles (125 ns) after tx_on rises, against 42 ns for the drawn DET to settle on a burst at ss_hot
    parameter int TX_HOLD_CYCLES = 4,
    // 16 cycles (500 ns) after auto_en rises, against 470 ns for the drawn detector to enable at ss_cold
    // with the carrier 2 dB over P_up
    parameter int AUTO_HOLD_CYCLES = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_req,
    input  logic auto_en,
    input  logic tx_on,
    input  logic det,
    output logic mode,
    output logic ready,
    output logic det_en
);

    localparam int DEBOUNCE_SAMPLES = 4;
    localparam int COUNT_WIDTH = $clog2(START_CYCLES > SETTLE_CYCLES ? START_CYCLES + 1 : SETTLE_CYCLES + 1);
    localparam int HOLD_WIDTH = $clog2(TX_HOLD_CYCLES > AUTO_HOLD_CYCLES ? TX_HOLD_CYCLES + 1 : AUTO_HOLD_CYCLES + 1);
    localparam int RUN_WIDTH = $clog2(DEBOUNCE_SAMPLES);

    logic [1:0] request_sync;
    logic [1:0] auto_sync;
    logic [1:0] burst_sync;
    logic [1:0] det_sync;
    logic auto_mode;
    logic auto_last;
    logic burst;
    logic burst_last;
    logic detected;

    logic auto_rise;
    logic burst_rise;
    logic [HOLD_WIDTH-1:0] hold;
    logic [HOLD_WIDTH-1:0] hold_next;
    logic [RUN_WIDTH-1:0] run;
    logic last;
    logic verdict;
    logic clear;
    logic sample;

    logic request;
    logic [COUNT_WIDTH-1:0] count;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) request_sync <= 2'b00;
        else request_sync <= {request_sync[0], mode_req};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            auto_sync <= 2'b00;
            burst_sync <= 2'b00;
            det_sync <= 2'b00;
            auto_last <= 1'b0;
            burst_last <= 1'b0;
        end else begin
            auto_sync <= {auto_sync[0], auto_en};
            burst_sync <= {burst_sync[0], tx_on};
            det_sync <= {det_sync[0], det};
            auto_last <= auto_mode;
            burst_last <= burst;
        end
    end

    assign auto_mode = auto_sync[1];
    assign burst = burst_sync[1];
    assign detected = det_sync[1];
    assign det_en = auto_mode;

    assign request = auto_mode ? verdict : request_sync[1];

    // hold counts
    assign auto_rise = auto_mode && !auto_last;
    assign burst_rise = burst && !burst_last;

    always_comb begin
        hold_next = hold == 0 ? hold : hold - 1'b1;
        if (burst_rise && hold_next < HOLD_WIDTH'(TX_HOLD_CYCLES)) hold_next = HOLD_WIDTH'(TX_HOLD_CYCLES);
        if (auto_rise && hold_next < HOLD_WIDTH'(AUTO_HOLD_CYCLES)) hold_next = HOLD_WIDTH'(AUTO_HOLD_CYCLES);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hold <= '0;
        else hold <= hold_next;
    end

    // det debounce
    assign clear = request != mode || auto_rise || burst_rise;
    assign sample = auto_mode && burst && ready && hold == 0 && !clear;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= '0;
            last <= 1'b0;
            verdict <= 1'b0;
        end else begin
            if (clear) begin
                run <= '0;
            end else if (sample) begin
                if (run != 0 && detected == last) begin
                    if (run == RUN_WIDTH'(DEBOUNCE_SAMPLES - 1)) verdict <= detected;
                    else run <= run + 1'b1;
                end else begin
                    last <= detected;
                    run <= RUN_WIDTH'(1);
                end
            end

            // in manual the debounced value follows the request, so auto_en rising asks for no change
            if (!auto_mode) verdict <= request_sync[1];
        end
    end

    // mode and ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= 1'b0;
            ready <= 1'b0;
            count <= COUNT_WIDTH'(START_CYCLES);
        end else if (request != mode) begin
            // a change during the start-up count keeps the longer of the two waits
            mode <= request;
            ready <= 1'b0;
            if (count < COUNT_WIDTH'(SETTLE_CYCLES)) count <= COUNT_WIDTH'(SETTLE_CYCLES);
        end else if (count != 0) begin
            count <= count - 1'b1;
            ready <= (count == 1);
        end
    end

endmodule
