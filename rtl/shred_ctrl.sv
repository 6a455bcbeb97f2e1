`timescale 1ns / 1ps

module shred_ctrl #(
    // ready rises on the 66th edge after reset, at least 2.03 us later, past the 2 us start-up limit
    parameter int START_CYCLES = 66,
    // 10 cycles (312 ns) against 163 ns for the output tone to settle within 0.05 dB at ss_cold
    parameter int SETTLE_CYCLES = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_req,
    output logic mode,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(START_CYCLES > SETTLE_CYCLES ? START_CYCLES + 1 : SETTLE_CYCLES + 1);

    logic [1:0] request_sync;
    logic request;
    logic [COUNT_WIDTH-1:0] count;

    // request synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) request_sync <= 2'b00;
        else request_sync <= {request_sync[0], mode_req};
    end

    assign request = request_sync[1];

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
