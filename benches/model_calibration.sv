// ----------------------------------------------------------------------------
// model_calibration.sv   calibration on the model over offset draws
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_calibration #(
    parameter PARAMETERS = "model_parameters.txt",
    parameter DRAWS      = 200,
    parameter SEED       = 1,
    parameter real SIGMA = 0.004                // V, the offset row's bound
);

    localparam real CLOCK_PERIOD = 4.0;
    localparam real TARGET       = 0.40;
    localparam real VTUNE        = 0.7;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic [2:0] band;
    logic [5:0] code;
    logic       done;
    logic       cmp;
    real        vtune;
    real        trip_offset;
    real        frequency_ghz;
    real        amplitude_v;

    cal_fsm fsm (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .cmp   (cmp),
        .code  (code),
        .done  (done)
    );

    lisvo_model #(.PARAMETERS(PARAMETERS)) model (
        .enable        (en),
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

    initial begin
        int  seed;
        int  code_low;
        int  code_high;
        int  within_10;
        int  within_5;
        real amplitude_low;
        real amplitude_high;
        real amplitude_sum;
        real done_ns;
        real done_worst;
        real en_time;

        seed  = SEED;
        vtune = VTUNE;
        rst_n = 1'b0;
        en    = 1'b0;
        band  = 3'd0;
        trip_offset = 0.0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        $display("band  code_low  code_high  amp_min_v  amp_mean_v  amp_max_v  in_10pct  in_5pct  done_worst_ns");
        for (int b = 0; b < 8; b++) begin
            band           = b;
            code_low       = 63;
            code_high      = 0;
            within_10      = 0;
            within_5       = 0;
            amplitude_low  = 1.0;
            amplitude_high = 0.0;
            amplitude_sum  = 0.0;
            done_worst     = 0.0;

            for (int draw = 0; draw < DRAWS; draw++) begin
                trip_offset = $dist_normal(seed, 0, 1000000) * SIGMA / 1.0e6;
                @(posedge clk);
                #1.1;
                en      = 1'b1;
                en_time = $realtime;
                fork
                    @(posedge done);
                    #(20 * CLOCK_PERIOD);
                join_any
                disable fork;
                if (done !== 1'b1)
                    $fatal(1, "model_calibration: no done in band %0d", b);
                done_ns = $realtime - en_time;

                // amplitude once the comparator has answered the last code
                #(CLOCK_PERIOD);
                code_low       = code < code_low ? code : code_low;
                code_high      = code > code_high ? code : code_high;
                amplitude_low  = amplitude_v < amplitude_low ? amplitude_v : amplitude_low;
                amplitude_high = amplitude_v > amplitude_high ? amplitude_v : amplitude_high;
                amplitude_sum += amplitude_v;
                done_worst     = done_ns > done_worst ? done_ns : done_worst;
                if (amplitude_v >= 0.9 * TARGET && amplitude_v <= 1.1 * TARGET)
                    within_10++;
                if (amplitude_v >= 0.95 * TARGET && amplitude_v <= 1.05 * TARGET)
                    within_5++;

                en = 1'b0;
                repeat (3) @(posedge clk);
            end

            $display("%4d  %8d  %9d  %9.4f  %10.4f  %9.4f  %8.1f  %7.1f  %13.2f",
                     b, code_low, code_high, amplitude_low, amplitude_sum / DRAWS,
                     amplitude_high, 100.0 * within_10 / DRAWS, 100.0 * within_5 / DRAWS,
                     done_worst);
        end
        $finish;
    end

endmodule
