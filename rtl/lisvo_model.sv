// ----------------------------------------------------------------------------
// lisvo_model.sv   real-number model of the LISVO tank and detector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lisvo_model #(
    parameter PARAMETERS = "model_parameters.txt"
) (
    input  logic       enable,
    input  logic [2:0] band,
    input  logic [5:0] code,
    input  real        vtune,
    input  real        trip_offset,
    output real        frequency_ghz,
    output real        amplitude_v,
    output logic       cmp
);

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------
    // The analog timing is taken at the bounds that the startup and
    // detector_decision rows allow, so that a search which works here works
    // with any circuit that meets those rows.

    localparam real STARTUP_NS = 3.0;
    localparam real DECIDE_NS  = 2.0;

    localparam int  CODES       = 1 << $bits(code);
    localparam int  FREQUENCIES = 5;
    localparam int  TUNE_POINTS = 11;
    localparam int  GATE_POINTS = 19;
    localparam int  PHASES      = 32;
    localparam int  ITERATIONS  = 3;
    localparam real PI          = 3.141592653589793;

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------
    // Admittances are tabled against frequency, because the bank's switches
    // and the varactor's channel put resistance in series with capacitance.

    real freq_hz [0:FREQUENCIES-1];            // table axes
    real tune_v  [0:TUNE_POINTS-1];
    real gate_v  [0:GATE_POINTS-1];            // gate offset from its bias

    real l_diff  [0:FREQUENCIES-1];            // coils, differential, H
    real g_coils [0:FREQUENCIES-1];            // S
    real c_bank  [0:7][0:FREQUENCIES-1];       // bank, differential, F
    real g_bank  [0:7][0:FREQUENCIES-1];
    real c_var   [0:TUNE_POINTS-1][0:GATE_POINTS-1][0:FREQUENCIES-1];
    real g_var   [0:TUNE_POINTS-1][0:FREQUENCIES-1];
    real k_gate  [0:TUNE_POINTS-1];            // share of the swing on a gate
    real i_tail  [0:7][0:CODES-1];             // DAC, A
    real eta;                                  // pair's current efficiency
    real g_rest;                               // pair, detector, buffer, S
    real c_rest;                               // pair, detector, buffer, wires, F
    real tau_rest;                             // pair's charge per tail current, s/V
    real a_trip;                               // tank amplitude at the trip, V

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Each line holds a name, three indices and a value. Every entry must be
    // read, so that a short or garbled file stops the run.

    int read_count;
    int tail_count;
    int tail_codes;

    // A file written for a DAC of another width stops the run here, because
    // a tail code outside the table would otherwise be dropped in silence.
    task automatic check_tail(input int i, input int j);
        if (i < 0 || i > 7 || j < 0 || j >= CODES)
            $fatal(1, "lisvo_model: %s gives i_tail at band %0d code %0d, outside 8 bands of %0d codes",
                   PARAMETERS, i, j, CODES);
        tail_count++;
        if (j + 1 > tail_codes)
            tail_codes = j + 1;
    endtask

    task automatic store(input string name, input int i, input int j, input int k,
                         input real value);
        if      (name == "freq_hz") freq_hz[i]     = value;
        else if (name == "tune_v")  tune_v[i]      = value;
        else if (name == "gate_v")  gate_v[i]      = value;
        else if (name == "l_diff")  l_diff[k]      = value;
        else if (name == "g_coils") g_coils[k]     = value;
        else if (name == "c_bank")  c_bank[i][k]   = value;
        else if (name == "g_bank")  g_bank[i][k]   = value;
        else if (name == "c_var")   c_var[i][j][k] = value;
        else if (name == "g_var")   g_var[i][k]    = value;
        else if (name == "k_gate")  k_gate[i]      = value;
        else if (name == "i_tail") begin
            check_tail(i, j);
            i_tail[i][j] = value;
        end
        else if (name == "eta")     eta            = value;
        else if (name == "g_rest")  g_rest         = value;
        else if (name == "c_rest")  c_rest         = value;
        else if (name == "tau_rest") tau_rest      = value;
        else if (name == "a_trip")  a_trip         = value;
        else $fatal(1, "lisvo_model: unknown parameter %s", name);
        read_count++;
    endtask

    localparam int EXPECTED = FREQUENCIES + TUNE_POINTS + GATE_POINTS
                              + FREQUENCIES * (2 + 16 + TUNE_POINTS * (GATE_POINTS + 1))
                              + TUNE_POINTS + 8 * CODES + 5;

    initial begin
        int    file;
        int    fields;
        int    i;
        int    j;
        int    k;
        real   value;
        string line;
        string name;

        read_count = 0;
        tail_count = 0;
        tail_codes = 0;
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "lisvo_model: cannot open %s", PARAMETERS);

        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %d %d %d %f", name, i, j, k, value);
            if (fields != 5)
                $fatal(1, "lisvo_model: unreadable line in %s: %s", PARAMETERS, line);
            store(name, i, j, k, value);
        end
        $fclose(file);

        if (tail_count != 8 * CODES)
            $fatal(1, "lisvo_model: %s holds %0d tail currents of %0d codes, 8 bands of %0d codes expected",
                   PARAMETERS, tail_count, tail_codes, CODES);
        if (read_count != EXPECTED)
            $fatal(1, "lisvo_model: %0d entries in %s, %0d expected",
                   read_count, PARAMETERS, EXPECTED);
    end

    // ------------------------------------------------------------------------
    // Table look-up
    // ------------------------------------------------------------------------
    // Each axis gives the lower index of the interval holding x and the share
    // of the way to the next point. Outside the table the end interval is
    // extended.

    function automatic real mix(input real low, input real high, input real share);
        return low + (high - low) * share;
    endfunction

    localparam int FREQUENCY = 0;
    localparam int TUNE      = 1;
    localparam int GATE      = 2;

    function automatic real axis_point(input int axis, input int i);
        case (axis)
            FREQUENCY: return freq_hz[i];
            TUNE:      return tune_v[i];
            default:   return gate_v[i];
        endcase
    endfunction

    function automatic int axis_points(input int axis);
        case (axis)
            FREQUENCY: return FREQUENCIES;
            TUNE:      return TUNE_POINTS;
            default:   return GATE_POINTS;
        endcase
    endfunction

    function automatic int axis_index(input int axis, input real x);
        int index;
        index = 0;
        while (index < axis_points(axis) - 2 && x > axis_point(axis, index + 1))
            index++;
        return index;
    endfunction

    function automatic real axis_share(input int axis, input real x, input int index);
        return (x - axis_point(axis, index))
               / (axis_point(axis, index + 1) - axis_point(axis, index));
    endfunction

    // ------------------------------------------------------------------------
    // Coils and bank
    // ------------------------------------------------------------------------

    function automatic real coils_l(input real f);
        int n;
        n = axis_index(FREQUENCY, f);
        return mix(l_diff[n], l_diff[n + 1], axis_share(FREQUENCY, f, n));
    endfunction

    function automatic real coils_g(input real f);
        int n;
        n = axis_index(FREQUENCY, f);
        return mix(g_coils[n], g_coils[n + 1], axis_share(FREQUENCY, f, n));
    endfunction

    function automatic real bank_c(input int b, input real f);
        int n;
        n = axis_index(FREQUENCY, f);
        return mix(c_bank[b][n], c_bank[b][n + 1], axis_share(FREQUENCY, f, n));
    endfunction

    function automatic real bank_g(input int b, input real f);
        int n;
        n = axis_index(FREQUENCY, f);
        return mix(g_bank[b][n], g_bank[b][n + 1], axis_share(FREQUENCY, f, n));
    endfunction

    // ------------------------------------------------------------------------
    // Varactor
    // ------------------------------------------------------------------------

    // small-signal capacitance at a gate offset from its bias
    function automatic real varactor_c(input real tune, input real gate, input real f);
        int  t;
        int  g;
        int  n;
        real gate_part;
        real freq_part;
        real corner [0:1][0:1];
        t = axis_index(TUNE, tune);
        g = axis_index(GATE, gate);
        n = axis_index(FREQUENCY, f);
        gate_part = axis_share(GATE, gate, g);
        freq_part = axis_share(FREQUENCY, f, n);
        for (int dt = 0; dt < 2; dt++)
            for (int dg = 0; dg < 2; dg++)
                corner[dt][dg] = mix(c_var[t + dt][g + dg][n], c_var[t + dt][g + dg][n + 1],
                                     freq_part);
        return mix(mix(corner[0][0], corner[0][1], gate_part),
                   mix(corner[1][0], corner[1][1], gate_part), axis_share(TUNE, tune, t));
    endfunction

    function automatic real varactor_share(input real tune);
        int t;
        t = axis_index(TUNE, tune);
        return mix(k_gate[t], k_gate[t + 1], axis_share(TUNE, tune, t));
    endfunction

    function automatic real varactor_g(input real tune, input real f);
        int  t;
        int  n;
        real freq_part;
        t = axis_index(TUNE, tune);
        n = axis_index(FREQUENCY, f);
        freq_part = axis_share(FREQUENCY, f, n);
        return mix(mix(g_var[t][n], g_var[t][n + 1], freq_part),
                   mix(g_var[t + 1][n], g_var[t + 1][n + 1], freq_part),
                   axis_share(TUNE, tune, t));
    endfunction

    // C_eff = (1/pi) * integral over one period of C(k A cos(theta)) sin^2(theta),
    // the fundamental of the varactor's charge over the tank's swing
    function automatic real varactor_c_large(input real tune, input real amplitude,
                                             input real f);
        real sum;
        real theta;
        real swing;
        swing = varactor_share(tune) * amplitude;
        sum   = 0.0;
        for (int n = 0; n < PHASES; n++) begin
            theta = 2.0 * PI * (n + 0.5) / PHASES;
            sum  += varactor_c(tune, swing * $cos(theta), f) * $sin(theta) ** 2;
        end
        return 2.0 * sum / PHASES;
    endfunction

    // ------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------

    function automatic real tank_g(input int b, input real tune, input real f);
        return coils_g(f) + bank_g(b, f) + varactor_g(tune, f) + g_rest;
    endfunction

    // f = 1 / (2 pi sqrt(L C)), with L and C taken at the frequency found.
    // The pair's diffusion charge adds a capacitance that grows with the
    // tail current.
    function automatic real tank_frequency(input int b, input int c, input real tune,
                                           input real amplitude);
        real f;
        real c_total;
        f = 60.0e9;
        for (int n = 0; n < ITERATIONS; n++) begin
            c_total = bank_c(b, f) + varactor_c_large(tune, amplitude, f)
                      + c_rest + tau_rest * i_tail[b][c];
            f = 1.0 / (2.0 * PI * $sqrt(coils_l(f) * c_total));
        end
        return f;
    endfunction

    // A = eta * I_tail / (pi * G): the pair switches the tail current
    // fully, whose fundamental is 2 I_tail / pi across the differential tank.
    // G is taken at the frequency of a 0.4 V swing.
    function automatic real tank_amplitude(input int b, input int c, input real tune);
        real f;
        f = tank_frequency(b, c, tune, 0.4);
        return eta * i_tail[b][c] / (PI * tank_g(b, tune, f));
    endfunction

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    real steady_amplitude;
    logic oscillating;

    // Answers are kept for each band and code until vtune moves, because a
    // search returns to the same codes many times.
    real  kept_amplitude [0:7][0:CODES-1];
    real  kept_frequency [0:7][0:CODES-1];
    logic kept           [0:7][0:CODES-1];
    real  kept_vtune;

    always @(band or code or vtune or read_count) begin
        if (read_count == EXPECTED) begin
            if (vtune != kept_vtune) begin
                foreach (kept[b, c])
                    kept[b][c] = 1'b0;
                kept_vtune = vtune;
            end
            if (kept[band][code] !== 1'b1) begin
                kept_amplitude[band][code] = tank_amplitude(band, code, vtune);
                kept_frequency[band][code] = tank_frequency(band, code, vtune,
                                                            kept_amplitude[band][code]);
                kept[band][code] = 1'b1;
            end
            steady_amplitude = kept_amplitude[band][code];
            frequency_ghz    = kept_frequency[band][code] / 1.0e9;
        end
    end

    always @(posedge enable)
        oscillating <= #(STARTUP_NS) 1'b1;

    always @(negedge enable)
        oscillating <= 1'b0;

    initial oscillating = 1'b0;

    always @* amplitude_v = (oscillating && enable) ? steady_amplitude : 0.0;

    // The detector and comparator answer a change of amplitude after
    // DECIDE_NS. A transport delay keeps every answer in order.
    always @(amplitude_v or trip_offset)
        cmp <= #(DECIDE_NS) (amplitude_v > a_trip + trip_offset);

    initial cmp = 1'b0;

endmodule
