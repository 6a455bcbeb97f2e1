`timescale 1ps / 1ps

module shred_ctrl_tb;

    localparam int SEED = 2450;
    localparam int PERIOD_PS = 31250;
    localparam int HALF_PS = PERIOD_PS / 2;
    localparam int RUN_CYCLES = 40000;
    localparam int LIMIT_CYCLES = 2 * RUN_CYCLES;
    localparam int COVERED = 10;
    localparam int REPORTED = 10;
    localparam int DEBOUNCE = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic mode_req = 1'b0;
    logic auto_en = 1'b0;
    logic tx_on = 1'b0;
    logic det = 1'b0;
    logic mode;
    logic ready;
    logic det_en;

    shred_ctrl dut (.clk, .rst_n, .mode_req, .auto_en, .tx_on, .det, .mode, .ready, .det_en);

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
    // inputs near an edge: the model samples every input with its own two flops on the same edge as
    // the dut, so both take the same value; no input ever changes exactly on an edge, where they would race
    logic [1:0] model_sample;
    logic [1:0] model_auto_sample;
    logic [1:0] model_tx_sample;
    logic [1:0] model_det_sample;
    logic model_mode;
    logic model_ready;
    logic model_det_en;
    logic model_auto;
    logic model_burst;
    logic model_wanted;
    logic [DEBOUNCE-1:0] history;
    int fresh;
    int quiet_edge;
    int edges;
    int ready_edge;
    bit starting;
    bit high_gap;

    int startup_changes;
    int settle_changes;
    int ready_changes;
    int ready_rises;
    int resets;

    int auto_changes;
    int short_pulses;
    int settle_det_changes;
    int high_gaps;
    int pending_rises;
    int auto_resets;
    int auto_rises[2];
    int auto_falls[2];

    function automatic int later(int first, int second);
        return first > second ? first : second;
    endfunction

    always @(posedge clk or negedge rst_n) begin : model
        int now;
        int quiet;
        bit auto_mode;
        bit burst;
        bit auto_rise;
        bit burst_rise;
        bit request;
        bit change;
        bit full;
        logic [DEBOUNCE-1:0] samples;

        if (!rst_n) begin
            model_sample <= 2'b00;
            model_auto_sample <= 2'b00;
            model_tx_sample <= 2'b00;
            model_det_sample <= 2'b00;
            model_mode <= 1'b0;
            model_ready <= 1'b0;
            model_det_en <= 1'b0;
            model_auto <= 1'b0;
            model_burst <= 1'b0;
            model_wanted <= 1'b0;
            history <= '0;
            fresh <= 0;
            quiet_edge <= 0;
            edges <= 0;
            ready_edge <= dut.START_CYCLES;
            starting <= 1'b1;
            high_gap <= 1'b0;
        end else begin
            now = edges + 1;
            edges <= now;
            model_sample <= {model_sample[0], mode_req};
            model_auto_sample <= {model_auto_sample[0], auto_en};
            model_tx_sample <= {model_tx_sample[0], tx_on};
            model_det_sample <= {model_det_sample[0], det};

            auto_mode = model_auto_sample[1];
            burst = model_tx_sample[1];
            auto_rise = auto_mode && !model_auto;
            burst_rise = burst && !model_burst;
            model_auto <= auto_mode;
            model_burst <= burst;
            model_det_en <= model_auto_sample[0];

            // in auto the request is the debounced det, and mode_req is ignored
            request = auto_mode ? model_wanted : model_sample[1];
            change = request != model_mode;

            if (change) begin
                model_mode <= request;
                model_ready <= 1'b0;

                // the edge that takes a change does not count down, so a change inside
                // the start-up wait puts ready one edge later than the wait alone would
                ready_edge <= later(ready_edge + 1, now + dut.SETTLE_CYCLES);

                if (starting) startup_changes++;
                else if (model_ready) ready_changes++;
                else settle_changes++;
                if (auto_mode) auto_changes++;
            end else if (now >= ready_edge) begin
                model_ready <= 1'b1;
                starting <= 1'b0;
                if (!model_ready) ready_rises++;
            end

            // no det sampling up to quiet_edge, while the detector settles
            quiet = quiet_edge;
            if (burst_rise) quiet = later(quiet, now + dut.TX_HOLD_CYCLES);
            if (auto_rise) quiet = later(quiet, now + dut.AUTO_HOLD_CYCLES);
            quiet_edge <= quiet;

            // debounce over the samples since the last clear, newest in bit 0
            if (change || auto_rise || burst_rise) begin
                fresh <= 0;
            end else if (auto_mode && burst && model_ready && now > quiet_edge) begin
                samples = {history[DEBOUNCE-2:0], model_det_sample[1]};
                full = fresh + 1 >= DEBOUNCE;
                history <= samples;
                fresh <= full ? DEBOUNCE : fresh + 1;
                if (full && (samples == '0 || samples == '1)) model_wanted <= samples[0];

                // a run that differed from mode ended before it counted
                if (fresh > 0 && samples[0] != history[0] && history[0] != model_mode) short_pulses++;
            end

            // outside auto the debounced value is the mode being taken
            if (!auto_mode) model_wanted <= request;

            // auto coverage
            if (auto_rise) auto_rises[model_mode]++;
            if (!auto_mode && model_auto) auto_falls[model_mode]++;
            if (auto_mode && !model_ready && !starting && model_det_sample[1] != model_det_sample[0])
                settle_det_changes++;
            if (burst_rise && auto_mode && fresh > 0 && history[0] != model_mode) pending_rises++;
            if (!burst && model_burst) high_gap <= auto_mode && model_mode;
            if (burst_rise) begin
                if (high_gap && auto_mode && model_mode) high_gaps++;
                high_gap <= 1'b0;
            end
        end
    end

    // compare away from the active edge
    // each output is tested alone: Icarus 13 keeps $isunknown of a concatenation at 1
    // after its operands have gone from x to known
    always @(negedge clk) begin
        if (armed && ($isunknown(mode) || $isunknown(ready) || $isunknown(det_en) || mode !== model_mode
                      || ready !== model_ready || det_en !== model_det_en)) begin
            errors++;
            if (errors <= REPORTED)
                $display("mismatch at %0t ps: mode %b ready %b det_en %b, model mode %b ready %b det_en %b",
                         $time, mode, ready, det_en, model_mode, model_ready, model_det_en);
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

    task automatic flip_auto();
        pause(1 + draw(PERIOD_PS));
        auto_en = ~auto_en;
    endtask

    task automatic set_det(logic value);
        pause(1 + draw(PERIOD_PS));
        det = value;
    endtask

    task automatic wait_ready();
        for (int i = 0; i < dut.START_CYCLES + dut.SETTLE_CYCLES + 4 && !model_ready; i++) @(posedge clk);
    endtask

    task automatic reset();
        pause(1 + draw(PERIOD_PS));
        if (model_det_en) auto_resets++;
        rst_n = 1'b0;
        pause(1 + draw(3 * PERIOD_PS));
        rst_n = 1'b1;
    endtask

    // a burst, then a gap with det low, since no carrier reaches the detector between bursts
    task automatic burst();
        int length;
        int start;

        length = 16 + draw(160);
        pause(1 + draw(PERIOD_PS));
        tx_on = 1'b1;
        start = cycles;
        set_det(draw(2));

        while (cycles - start < length) begin
            case (draw(16))
                // a new level
                0, 1, 2, 3, 4: begin
                    set_det(~det);
                    pause(draw(24 * PERIOD_PS));
                end
                // a pulse shorter than the debounce
                5, 6, 7, 8: begin
                    set_det(~det);
                    pause(1 + draw(3 * PERIOD_PS));
                    det = ~det;
                    pause(draw(8 * PERIOD_PS));
                end
                // a change, then det moves again in the settle count
                9, 10: begin
                    set_det(~model_mode);
                    for (int i = 0; i < dut.AUTO_HOLD_CYCLES + dut.SETTLE_CYCLES + 4 * DEBOUNCE && model_ready; i++)
                        @(posedge clk);
                    pause(1 + draw(dut.SETTLE_CYCLES * PERIOD_PS));
                    det = ~det;
                    pause(draw(8 * PERIOD_PS));
                end
                11: begin
                    flip_auto();
                    pause(draw(8 * PERIOD_PS));
                end
                // ignored in auto
                12: begin
                    toggle();
                    pause(draw(8 * PERIOD_PS));
                end
                // reset in the middle of a sequence
                13: begin
                    if (draw(4) == 0) begin
                        reset();
                        resets++;
                    end
                end
                default: pause(draw(4 * PERIOD_PS));
            endcase
        end

        // the burst ends with a debounce under way
        if (draw(3) != 0) begin
            set_det(~model_mode);
            pause(HALF_PS + draw(2 * PERIOD_PS));
        end
        pause(1 + draw(PERIOD_PS));
        tx_on = 1'b0;
        pause(draw(2 * PERIOD_PS));
        det = 1'b0;
        pause(draw(40 * PERIOD_PS));
    endtask

    // stimulus
    initial begin
        pause(1 + draw(PERIOD_PS));
        rst_n = 1'b0;
        armed = 1'b1;
        pause(1 + draw(3 * PERIOD_PS));
        rst_n = 1'b1;

        while (cycles < RUN_CYCLES) begin
            case (draw(24))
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
                13, 14, 15, 16, 17, 18: burst();
                19, 20: flip_auto();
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

        if (auto_changes < COVERED || short_pulses < COVERED || settle_det_changes < COVERED || high_gaps < COVERED
            || pending_rises < COVERED || auto_resets < COVERED || auto_rises[0] < COVERED || auto_rises[1] < COVERED
            || auto_falls[0] < COVERED || auto_falls[1] < COVERED) begin
            errors++;
            $display("too little auto covered: %0d changes, %0d short det pulses, %0d det changes in settle, %0d gaps in high mode, %0d tx_on rises in a debounce, %0d resets, auto_en rises %0d low %0d high, falls %0d low %0d high",
                     auto_changes, short_pulses, settle_det_changes, high_gaps, pending_rises, auto_resets,
                     auto_rises[0], auto_rises[1], auto_falls[0], auto_falls[1]);
        end

        if (!done) begin
            errors++;
            $display("errors = %0d", errors);
            $fatal(1, "the stimulus did not end within %0d cycles", LIMIT_CYCLES);
        end

        $display("%0d cycles: %0d changes in start-up, %0d in settle, %0d while ready, %0d ready rises, %0d resets",
                 cycles, startup_changes, settle_changes, ready_changes, ready_rises, resets);
        $display("auto: %0d changes, %0d short det pulses, %0d det changes in settle, %0d gaps in high mode, %0d tx_on rises in a debounce, %0d resets, auto_en rises %0d low %0d high, falls %0d low %0d high",
                 auto_changes, short_pulses, settle_det_changes, high_gaps, pending_rises, auto_resets,
                 auto_rises[0], auto_rises[1], auto_falls[0], auto_falls[1]);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
