// ----------------------------------------------------------------------------
// tb_cal_fsm.sv   self-checking testbench of the calibration FSM
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cal_fsm;

    // ------------------------------------------------------------------------
    // Timing of the analog model
    // ------------------------------------------------------------------------
    // The comparator reads low until start-up, detector and comparator have
    // settled after en, and it follows a new code only after the DAC, the
    // hold node and the comparator have settled. The FSM itself keeps the
    // first decision 12 ns or more after en, which is checked on its own.
    //
    // The RTL's outputs change at the clock edge itself. Calibration must end
    // 40 ns after en at the pins, so done is held here to 40 ns less 1.0 ns
    // of output path. The kit's slow Liberty gives the longest output path,
    // clock pin to DAC switch gate, as 0.83 ns.

    localparam real CLOCK_PERIOD       = 4.0;
    localparam real STARTUP_DELAY      = 6.5;
    localparam real SETTLE_DELAY       = 3.5;
    localparam real FIRST_DECISION_MIN = 12.0;
    localparam real CAL_TIME_MAX       = 40.0;
    localparam real OUTPUT_PATH        = 1.0;
    localparam real DONE_MAX           = CAL_TIME_MAX - OUTPUT_PATH;
    localparam int  RUN_CLOCKS         = 12;
    localparam int  CODES              = 64;

    localparam logic [5:0] START_CODE  = 6'b101000;
    localparam logic [5:0] FIRST_CODE  = 6'b100000;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic [5:0] code;
    logic       done;

    int         passed;
    int         failed;
    int         target;
    logic       detector_valid;
    logic       above_settled;
    real        en_time;
    real        done_time;
    real        trial_time;
    real        decision_time;
    logic [5:0] first_code;
    real        done_delay_max;
    real        decision_delay_min;
    real        trial_hold_min;

    cal_fsm dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .cmp   (cmp),
        .code  (code),
        .done  (done)
    );

    // ------------------------------------------------------------------------
    // Clock and amplitude model
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // amplitude above threshold for codes over the target
    always @(code or target) begin
        above_settled <= #(SETTLE_DELAY) (code > target);
    end

    always @(posedge en) begin
        detector_valid = 1'b0;
        #(STARTUP_DELAY);
        if (en) detector_valid = 1'b1;
    end

    always @(negedge en) detector_valid = 1'b0;

    assign cmp = detector_valid ? above_settled : 1'b0;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    // Icarus 13 returns true from $isunknown of a concatenation, so the
    // reduction is used instead.
    function automatic logic unknown(input logic [6:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic check(input logic condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0t ps: %s", $time, message);
        end
    endtask

    always @(posedge done) done_time = $realtime;

    // first code change after en, then the first decision
    always @(code) begin
        if (en && trial_time < 0.0) begin
            trial_time = $realtime;
            first_code = code;
        end else if (en && decision_time < 0.0) begin
            decision_time = $realtime;
        end
    end

    // every output defined once reset has been applied
    always @(negedge clk) begin
        if (rst_n !== 1'bx && unknown({code, done})) begin
            failed++;
            $display("FAIL %0t ps: unknown output code=%b done=%b",
                     $time, code, done);
        end
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic enable_at_phase(input real phase);
        @(posedge clk);
        #(phase);
        trial_time    = -1.0;
        decision_time = -1.0;
        done_time     = -1.0;
        en_time       = $realtime;
        en            = 1'b1;
    endtask

    task automatic disable_and_check_idle();
        en = 1'b0;
        repeat (3) @(posedge clk);
        #0.1;
        check(code === START_CODE && done === 1'b0,
              $sformatf("idle after en low: code=%b done=%b", code, done));
    endtask

    task automatic run_target(input int value, input real phase);
        real done_delay;
        real decision_delay;
        real trial_hold;
        target = value;
        enable_at_phase(phase);
        repeat (RUN_CLOCKS) @(posedge clk);
        #0.1;
        done_delay     = done_time - en_time;
        decision_delay = decision_time - en_time;
        trial_hold     = decision_time - trial_time;

        check(done === 1'b1,
              $sformatf("target %0d: done missing", value));
        check(code === value[5:0],
              $sformatf("target %0d: code %0d", value, code));
        check(done_time >= 0.0 && done_delay <= DONE_MAX,
              $sformatf("target %0d: done %0.3f ns after en", value, done_delay));

        // first trial, then the first decision a clock later
        check(trial_time >= 0.0 && first_code === FIRST_CODE,
              $sformatf("target %0d: first code after en %b", value, first_code));
        check(decision_time >= 0.0 && decision_delay >= FIRST_DECISION_MIN,
              $sformatf("target %0d: first decision %0.3f ns after en",
                        value, decision_delay));
        check(decision_time >= 0.0 && trial_hold >= CLOCK_PERIOD - 0.001,
              $sformatf("target %0d: first trial held %0.3f ns", value, trial_hold));

        if (done_time >= 0.0 && done_delay > done_delay_max)
            done_delay_max = done_delay;
        if (decision_time >= 0.0 && decision_delay < decision_delay_min)
            decision_delay_min = decision_delay;
        if (decision_time >= 0.0 && trial_hold < trial_hold_min)
            trial_hold_min = trial_hold;

        // result held with the comparator moving
        target = CODES - 1 - value;
        repeat (4) @(posedge clk);
        #0.1;
        check(code === value[5:0] && done === 1'b1,
              $sformatf("target %0d: result not held, code %0d", value, code));

        disable_and_check_idle();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        passed             = 0;
        failed             = 0;
        target             = 0;
        done_delay_max     = 0.0;
        decision_delay_min = 1.0e9;
        trial_hold_min     = 1.0e9;
        detector_valid     = 1'b0;
        above_settled      = 1'b0;

        // reset with unknown inputs and no clock edge yet
        rst_n = 1'b0;
        en    = 1'bx;
        #0.5;
        check(!unknown({code, done}),
              $sformatf("reset without clock: code=%b done=%b", code, done));
        check(code === START_CODE && done === 1'b0,
              $sformatf("reset value: code=%b done=%b", code, done));

        repeat (3) @(posedge clk);
        #0.1;
        check(code === START_CODE && done === 1'b0 && !unknown({code, done}),
              $sformatf("reset held: code=%b done=%b", code, done));

        // release with en low, comparator moving
        en = 1'b0;
        #1.0;
        rst_n = 1'b1;
        repeat (5) begin
            target = (target == 0) ? CODES - 1 : 0;
            @(posedge clk);
            #0.1;
            check(code === START_CODE && done === 1'b0,
                  $sformatf("idle after reset: code=%b done=%b", code, done));
        end

        // every target at a spread of en phases
        for (int value = 0; value < CODES; value++) begin
            run_target(value, 0.05 + (value % 16) * (CLOCK_PERIOD / 16));
        end

        // en dropped during the search, then a full search
        target = 5;
        enable_at_phase(1.3);
        repeat (5) @(posedge clk);
        disable_and_check_idle();
        run_target(54, 0.7);

        // asynchronous reset during the search
        target = 9;
        enable_at_phase(2.1);
        repeat (5) @(posedge clk);
        #1.0;
        rst_n = 1'b0;
        #0.2;
        check(code === START_CODE && done === 1'b0,
              $sformatf("reset during search: code=%b done=%b", code, done));
        en = 1'b0;
        @(posedge clk);
        #1.0;
        rst_n = 1'b1;

        // en already high when reset is released
        target = 45;
        rst_n  = 1'b0;
        #1.3;
        en_time       = $realtime;
        trial_time    = -1.0;
        decision_time = -1.0;
        done_time     = -1.0;
        en            = 1'b1;
        #2.0;
        rst_n = 1'b1;
        repeat (RUN_CLOCKS) @(posedge clk);
        #0.1;
        check(code === 6'd45 && done === 1'b1,
              $sformatf("en high at reset release: code=%0d done=%b", code, done));
        disable_and_check_idle();

        $display("done at most %0.3f ns after en against %0.1f ns, first decision at least %0.3f ns",
                 done_delay_max, DONE_MAX, decision_delay_min);
        $display("first trial held at least %0.3f ns before the first decision",
                 trial_hold_min);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
