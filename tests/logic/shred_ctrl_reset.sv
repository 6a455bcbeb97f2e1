`timescale 1ps / 1ps

module shred_ctrl_reset;

    localparam int SEED = 1962;
    localparam int PERIOD_PS = 31250;
    localparam int HALF_PS = PERIOD_PS / 2;
    localparam int LIMIT_CYCLES = 1000;
    localparam int REPORTED = 10;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic mode_req = 1'bx;
    logic auto_en = 1'bx;
    logic tx_on = 1'bx;
    logic det = 1'bx;
    logic mode;
    logic ready;
    logic det_en;

    shred_ctrl dut (.clk, .rst_n, .mode_req, .auto_en, .tx_on, .det, .mode, .ready, .det_en);

    int seed = SEED;
    int samples;
    int unknowns;
    bit running;
    bit done;

    // the clock starts on a whole number of half periods, where pause puts the edges
    initial begin
        wait (running);
        #(HALF_PS - $time % HALF_PS);
        clk = 1'b0;
        forever #HALF_PS clk = ~clk;
    end

    function automatic int draw(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // wait width ps, moved 1 ps on where it would end on a clock edge
    task automatic pause(int width);
        if (($time + width) % HALF_PS == 0) width++;
        #width;
    endtask

    task automatic sample();
        samples++;
        if ($isunknown(mode) || $isunknown(ready) || $isunknown(det_en)) begin
            unknowns++;
            if (unknowns <= REPORTED) $display("unknown at %0t ps: mode %b ready %b det_en %b", $time, mode, ready, det_en);
        end
    endtask

    task automatic run(int count);
        repeat (count) begin
            @(negedge clk);
            sample();
            if (draw(4) == 0) begin
                pause(1 + draw(PERIOD_PS));
                case (draw(4))
                    0: mode_req = ~mode_req;
                    1: auto_en = ~auto_en;
                    2: tx_on = ~tx_on;
                    default: det = ~det;
                endcase
            end
        end
    endtask

    initial begin
        #(HALF_PS + draw(PERIOD_PS));
        rst_n = 1'b0;

        // reset with the clock stopped
        repeat (4) begin
            #(1 + draw(PERIOD_PS));
            sample();
        end

        // clock running, inputs still unknown
        running = 1'b1;
        repeat (8) begin
            @(negedge clk);
            sample();
        end

        // inputs driven, then release
        mode_req = draw(2);
        auto_en = draw(2);
        tx_on = draw(2);
        det = draw(2);
        @(negedge clk);
        sample();
        pause(1 + draw(PERIOD_PS));
        rst_n = 1'b1;
        run(dut.START_CYCLES + 4 * dut.SETTLE_CYCLES + 2 * dut.AUTO_HOLD_CYCLES);

        // reset again in the middle of a sequence
        pause(1 + draw(PERIOD_PS));
        rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk);
            sample();
        end
        pause(1 + draw(PERIOD_PS));
        rst_n = 1'b1;
        run(dut.START_CYCLES + 4 * dut.SETTLE_CYCLES + 2 * dut.AUTO_HOLD_CYCLES);

        done = 1'b1;
    end

    initial begin
        wait (running);
        fork
            wait (done);
            repeat (LIMIT_CYCLES) @(posedge clk);
        join_any

        if (!done) begin
            unknowns++;
            $display("reset_unknowns = %0d", unknowns);
            $fatal(1, "the reset test did not end within %0d cycles", LIMIT_CYCLES);
        end

        $display("%0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
