// ----------------------------------------------------------------------------
// logic_bench.sv   calibration FSM searching on the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench #(
    parameter PARAMETERS = "model_parameters.txt"
);

    // The FSM's outputs change at the clock edge itself, so done is held to
    // 40 ns, the cal_time row, less 1.0 ns of output path. The kit's slow
    // Liberty gives the longest output path, clock pin to DAC switch gate,
    // as 0.83 ns.

    localparam real CLOCK_PERIOD = 4.0;
    localparam real CAL_TIME_MAX = 40.0;       // ns from en, the cal_time row
    localparam real OUTPUT_PATH  = 1.0;        // ns, clock pin to switch gate
    localparam real DONE_MAX     = CAL_TIME_MAX - OUTPUT_PATH;
    localparam real AMBIGUITY    = 0.001;      // V either side of the trip
    localparam int  TIMEOUT      = 20;         // clocks from en to give up
    localparam int  CODES        = 64;

    localparam logic [5:0] START_CODE = 6'b101000;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Offsets reach the 12 mV 3-sigma bound of the detector and comparator.
    // en rises at three phases of the clock, one of them 50 ps before an
    // edge, because the synchroniser's latency differs by a clock.

    real OFFSETS [0:4] = '{-0.012, -0.006, 0.0, 0.006, 0.012};
    real TUNES   [0:2] = '{0.2, 0.7, 1.2};
    real PHASES  [0:2] = '{0.3, 1.9, 3.95};

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       power;
    logic [2:0] band;
    logic [5:0] code;
    logic       done;
    logic       cmp;
    real        vtune;
    real        trip_offset;
    real        frequency_ghz;
    real        amplitude_v;

    int checks;
    int failures;
    int x_outputs;
    logic watching;

    cal_fsm fsm (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .cmp   (cmp),
        .code  (code),
        .done  (done)
    );

    lisvo_model #(.PARAMETERS(PARAMETERS)) model (
        .enable        (power),
        .band          (band),
        .code          (code),
        .vtune         (vtune),
        .trip_offset   (trip_offset),
        .frequency_ghz (frequency_ghz),
        .amplitude_v   (amplitude_v),
        .cmp           (cmp)
    );

    initial clk = 1'b0;
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // Every output is sampled at both clock edges once the first reset has
    // been asserted. The reduction XOR stands in for $isunknown, which
    // Icarus 13 answers with 1 for any concatenation.

    function automatic logic outputs_unknown();
        return (^{code, done}) === 1'bx;
    endfunction

    always @(clk) begin
        if (watching && outputs_unknown()) begin
            x_outputs++;
            if (x_outputs <= 5)
                $display("unknown output at %.3f ns: code %b done %b", $realtime, code, done);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected result
    // ------------------------------------------------------------------------
    // The model's steady amplitude at every code is tabled once for each band
    // and vtune, which the cases with other offsets and phases share.

    real amplitudes [0:CODES-1];
    int  tabled_band = -1;
    real tabled_tune = -1.0;

    task automatic table_amplitudes(input int b, input real tune);
        if (b != tabled_band || tune != tabled_tune)
            for (int c = 0; c < CODES; c++)
                amplitudes[c] = model.tank_amplitude(b, c, tune);
        tabled_band = b;
        tabled_tune = tune;
    endtask

    // the code that an exact search settles on: the highest code at or under the trip
    function automatic int right_code(input real offset);
        int result;
        result = 0;
        for (int c = 0; c < CODES; c++)
            if (amplitudes[c] <= model.a_trip + offset)
                result = c;
        return result;
    endfunction

    function automatic logic near_trip(input int c, input real offset);
        real distance;
        if (c < 0 || c > CODES - 1)
            return 1'b0;
        distance = amplitudes[c] - (model.a_trip + offset);
        return distance < AMBIGUITY && distance > -AMBIGUITY;
    endfunction

    // the expected code, or its neighbour where the trip lies within AMBIGUITY
    function automatic logic accepted(input int c, input int expected, input real offset);
        return c == expected
               || (c == expected + 1 && near_trip(expected + 1, offset))
               || (c == expected - 1 && near_trip(expected, offset));
    endfunction

    task automatic reset_macro();
        @(negedge clk);
        rst_n = 1'b0;
        en    = 1'b0;
        power = 1'b0;
        #1;
        watching = 1'b1;
        check(!outputs_unknown(), "outputs known in reset");
        check(code == START_CODE && done == 1'b0, "reset gives code 40 and done low");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic search(input int b, input real tune, input real offset, input real phase);
        real en_time;
        real done_time;
        int  expected;
        int  settled;
        string what;

        band        = b;
        vtune       = tune;
        trip_offset = offset;
        table_amplitudes(b, tune);
        expected    = right_code(offset);

        // en and the oscillation start together
        @(posedge clk);
        #(phase);
        en      = 1'b1;
        power   = 1'b1;
        en_time = $realtime;

        fork
            @(posedge done);
            #(TIMEOUT * CLOCK_PERIOD);
        join_any
        disable fork;
        done_time = $realtime;
        $sformat(what, "band %0d vtune %.2f offset %.1f mV phase %.2f ns",
                 b, tune, offset * 1000.0, phase);
        check(done === 1'b1, {"done rises, ", what});
        check(done_time - en_time <= DONE_MAX,
              {$sformatf("done within %.1f ns of en, ", DONE_MAX), what});
        check(accepted(code, expected, offset), {"final code, ", what});
        settled = code;
        if (!accepted(code, expected, offset) && failures <= 20)
            $display("      code %0d, expected %0d", code, expected);

        // result held while en stays high
        repeat (4) begin
            @(posedge clk);
            #0.5;
            check(done === 1'b1 && code == settled, {"result held, ", what});
        end

        // en falls: back to the start code
        en    = 1'b0;
        power = 1'b0;
        repeat (3) @(posedge clk);
        #0.5;
        check(done === 1'b0 && code == START_CODE, {"idle after en falls, ", what});
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        checks      = 0;
        failures    = 0;
        x_outputs   = 0;
        watching    = 1'b0;
        rst_n       = 1'b1;
        en          = 1'b0;
        power       = 1'b0;
        band        = 3'd0;
        vtune       = 0.7;
        trip_offset = 0.0;

        // power-up with no reset yet, then the reset test
        repeat (2) @(posedge clk);
        reset_macro();

        for (int b = 0; b < 8; b++)
            foreach (TUNES[t])
                foreach (OFFSETS[o])
                    foreach (PHASES[p])
                        search(b, TUNES[t], OFFSETS[o], PHASES[p]);

        // Reset in the middle of a search
        band  = 3'd7;
        vtune = 0.7;
        @(posedge clk);
        en    = 1'b1;
        power = 1'b1;
        repeat (5) @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.5;
        check(!outputs_unknown() && code == START_CODE && !done, "reset during a search");
        en    = 1'b0;
        power = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        search(7, 0.7, 0.0, PHASES[0]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
