// ----------------------------------------------------------------------------
// model_sweep.sv   model answers at listed points and tuning curves
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_sweep;

    logic       enable;
    logic [2:0] band;
    logic [5:0] code;
    real        vtune;
    real        frequency_ghz;
    real        amplitude_v;
    logic       cmp;

    lisvo_model model (
        .enable        (enable),
        .band          (band),
        .code          (code),
        .vtune         (vtune),
        .trip_offset   (0.0),
        .frequency_ghz (frequency_ghz),
        .amplitude_v   (amplitude_v),
        .cmp           (cmp)
    );

    initial begin
        int    file;
        int    fields;
        int    point_band;
        int    point_code;
        real   point_vtune;
        real   curve_step;
        int    curve_code;
        logic  curves;
        string line;

        curves = $value$plusargs("curve_step=%f", curve_step);
        if (curves && curve_step <= 0.0)
            $fatal(1, "model_sweep: +curve_step must be positive");
        if (curves && !$value$plusargs("curve_code=%d", curve_code))
            $fatal(1, "model_sweep: +curve_step needs +curve_code");

        enable = 1'b1;
        #10;

        // Listed points
        file = $fopen("model_points.txt", "r");
        if (file == 0)
            $fatal(1, "model_sweep: cannot open model_points.txt");
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%d %f %d", point_band, point_vtune, point_code);
            if (fields != 3)
                $fatal(1, "model_sweep: unreadable point: %s", line);
            band  = point_band;
            vtune = point_vtune;
            code  = point_code;
            #10;
            $display("point %0d %.4f %0d %.6f %.6f", band, vtune, code,
                     frequency_ghz, amplitude_v);
        end
        $fclose(file);

        // Tuning curves
        if (curves) begin
            code = curve_code;
            for (int b = 0; b < 8; b++) begin
                band = b;
                for (real v = 0.2; v < 1.2 + curve_step / 2; v += curve_step) begin
                    vtune = v;
                    #10;
                    $display("curve %0d %.4f %.6f", band, vtune, frequency_ghz);
                end
            end
        end
        $finish;
    end

endmodule
