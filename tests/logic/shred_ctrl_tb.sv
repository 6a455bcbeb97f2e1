`timescale 1ps / 1ps

module shred_ctrl_tb;

    localparam int SEED = 2450;
    localparam int PERIOD_PS = 31250;
    localparam int HALF_PS = PERIOD_PS / 2;
    localparam int RUN_CYCLES = 4000;
    localparam int LIMIT_CYCLES = 2 * RUN_CYCLES;
    localparam int COVERED = 10;
    localparam int REPORTED = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic mode_req = 1'b0;
    logic mode;
    logic ready;

    shred_ctrl dut (.clk, .rst_n, .mode_req, .mode, .ready);

    always #HALF_PS clk = ~clk;

    int seed = SEED;
    int cycles;
    int errors;
    bit armed;
    bit done;

    always @(posedge clk) cycles <= cycles + 1;

    function automatic int draw(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // reference model
    // requests near an edge: the model samples mode_req with its own two flops on the same edge as
    // the dut, so both take the same value; no input ever changes exactly on an edge, where they would race
    logic [1:0] model_sample;
    logic model_mode;
    logic model_ready;
    int edges;
    int ready_edge;
    bit starting;

    int startup_changes;
    int settle_changes;
    int ready_changes;
    int ready_rises;
    int resets;

    function automatic int later(int first, int second);
        return first > second ? first : second;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_sample <= 2'b00;
            model_mode <= 1'b0;
            model_ready <= 1'b0;
            edges <= 0;
            ready_edge <= dut.START_CYCLES;
            starting <= 1'b1;
        end else begin
            edges <= edges + 1;
            model_sample <= {model_sample[0], mode_req};
            if (model_sample[1] != model_mode) begin
                model_mode <= model_sample[1];
                model_ready <= 1'b0;

                // the edge that takes a change does not count down, so a change inside
                // the start-up wait puts ready one edge later than the wait alone would
                ready_edge <= later(ready_edge + 1, edges + 1 + dut.SETTLE_CYCLES);

                if (starting) startup_changes++;
                else if (model_ready) ready_changes++;
                else settle_changes++;
            end else if (edges + 1 >= ready_edge) begin
                model_ready <= 1'b1;
                starting <= 1'b0;
                if (!model_ready) ready_rises++;
            end
        end
    end

    // compare away from the active edge
    // each output is tested alone: Icarus 13 keeps $isunknown of a concatenation at 1
    // after its operands have gone from x to known
    always @(negedge clk) begin
        if (armed && ($isunknown(mode) || $isunknown(ready) || mode !== model_mode || ready !== model_ready)) begin
            errors++;
            if (errors <= REPORTED)
                $display("mismatch at %0t ps: mode %b ready %b, model mode %b ready %b",
                         $time, mode, ready, model_mode, model_ready);
        end
    end

    // wait width ps, moved 1 ps on where it would end on a clock edge
    task automatic pause(int width);
        if (($time + width) % HALF_PS == 0) width++;
        #width;
    endtask

    task automatic toggle();
        pause(1 + draw(PERIOD_PS));
        mode_req = ~mode_req;
    endtask

    task automatic wait_ready();
        for (int i = 0; i < dut.START_CYCLES + dut.SETTLE_CYCLES + 4 && !model_ready; i++) @(posedge clk);
    endtask

    task automatic reset();
        pause(1 + draw(PERIOD_PS));
        rst_n = 1'b0;
        pause(1 + draw(3 * PERIOD_PS));
        rst_n = 1'b1;
    endtask

    // stimulus
    initial begin
        pause(1 + draw(PERIOD_PS));
        rst_n = 1'b0;
        armed = 1'b1;
        pause(1 + draw(3 * PERIOD_PS));
        rst_n = 1'b1;

        while (cycles < RUN_CYCLES) begin
            case (draw(16))
                // a request and a random wait
                0, 1, 2, 3: begin
                    toggle();
                    pause(draw(3 * dut.SETTLE_CYCLES * PERIOD_PS));
                end
                // back to back
                4, 5: begin
                    toggle();
                    pause((1 + draw(2)) * PERIOD_PS + draw(PERIOD_PS));
                    mode_req = ~mode_req;
                end
                // short pulse
                6, 7: begin
                    toggle();
                    pause(1 + draw(PERIOD_PS + HALF_PS));
                    mode_req = ~mode_req;
                end
                // a request once ready
                8, 9: begin
                    wait_ready();
                    toggle();
                end
                // a second request in the settle count
                10, 11: begin
                    toggle();
                    pause((2 + draw(dut.SETTLE_CYCLES)) * PERIOD_PS + draw(PERIOD_PS));
                    mode_req = ~mode_req;
                end
                // reset in the middle of a sequence
                12: begin
                    if (draw(2)) toggle();
                    reset();
                    resets++;
                end
                // idle
                default: pause(draw(20 * PERIOD_PS));
            endcase
        end

        repeat (4) @(posedge clk);
        @(negedge clk);
        done = 1'b1;
    end

    initial begin
        fork
            wait (done);
            repeat (LIMIT_CYCLES) @(posedge clk);
        join_any

        if (startup_changes < COVERED || settle_changes < COVERED || ready_changes < COVERED
            || ready_rises < COVERED || resets < COVERED) begin
            errors++;
            $display("too little covered: %0d changes in start-up, %0d in settle, %0d while ready, %0d ready rises, %0d resets",
                     startup_changes, settle_changes, ready_changes, ready_rises, resets);
        end

        if (!done) begin
            errors++;
            $display("errors = %0d", errors);
            $fatal(1, "the stimulus did not end within %0d cycles", LIMIT_CYCLES);
        end

        $display("%0d cycles: %0d changes in start-up, %0d in settle, %0d while ready, %0d ready rises, %0d resets",
                 cycles, startup_changes, settle_changes, ready_changes, ready_rises, resets);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
