// ------------------------------------------------------------------------------
// manor_vco.sv    Real-number model of the VCO and divider
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module manor_vco #(
    parameter string PARAMETERS = "model/typical.params"
) (
    input  logic       en,
    input  logic       park,
    input  logic [5:0] band,
    input  real        vtune,
    output logic       div64,
    output real        carrier_hz
);

    localparam real PI        = 3.141592653589793;
    localparam real REFERENCE = 1.0e10;
    localparam real MARGIN    = 0.2;

    // ------------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------------

    real inductance;
    real zero_code_capacitance;
    real step_capacitance [6];
    real rising_capacitance;
    real varactor_slope [3];
    real supply;
    real startup_delay;

    function automatic void read_parameters(input string path);
        int            file;
        int            index;
        string         line;
        string         name;
        real           value;
        reg [8*32-1:0] word;
        string         names [14];
        bit            seen [14];

        names = '{"inductance_h", "zero_code_f", "step_0_f", "step_1_f", "step_2_f", "step_3_f",
                  "step_4_f", "step_5_f", "rising_f", "varactor_1_f_v", "varactor_2_f_v2",
                  "varactor_3_f_v3", "supply_v", "startup_s"};
        foreach (seen[slot]) seen[slot] = 1'b0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "manor_vco: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.substr(0, 0) == "#" || line == "\n") continue;
            // Icarus reads %s only into a vector
            if ($sscanf(line, "%s %f", word, value) != 2)
                $fatal(1, "manor_vco: unreadable line in %s: %s", path, line);
            name  = string'(word);
            index = -1;
            foreach (names[candidate]) if (name == names[candidate]) index = candidate;
            if (index < 0) $fatal(1, "manor_vco: unknown parameter %s in %s", name, path);
            if (seen[index]) $fatal(1, "manor_vco: %s given twice in %s", name, path);
            seen[index] = 1'b1;

            case (index)
                0:                 inductance                = value;
                1:                 zero_code_capacitance     = value;
                2, 3, 4, 5, 6, 7:  step_capacitance[index-2] = value;
                8:                 rising_capacitance        = value;
                9, 10, 11:         varactor_slope[index-9]   = value;
                12:                supply                    = value;
                default:           startup_delay             = value;
            endcase
        end
        $fclose(file);

        foreach (seen[slot])
            if (!seen[slot]) $fatal(1, "manor_vco: %s lacks %s", path, names[slot]);
    endfunction

    // ------------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------------

    function automatic real control_voltage(input logic parked, input real level);
        if (parked)            return supply / 2.0;
        else if (level < 0.0)  return 0.0;
        else if (level > supply) return supply;
        else                   return level;
    endfunction

    // The varactor adds c1 x + c2 x^2 + c3 x^3 about mid-rail, x = vt - vdd/2.
    // The cubic is fitted from 0.2 V to vdd - 0.2 V, the fine range, and is
    // held at its end values outside it rather than extrapolated.
    function automatic real varactor_capacitance(input real vt);
        real x;
        real reach;
        reach = supply / 2.0 - MARGIN;
        x     = vt - supply / 2.0;
        if (x < -reach) x = -reach;
        if (x > reach)  x = reach;
        return x * (varactor_slope[0] + x * (varactor_slope[1] + x * varactor_slope[2]));
    endfunction

    // A set bit switches its units off and removes its step
    function automatic real tank_capacitance(input logic [5:0] code, input real vt);
        real total;
        total = zero_code_capacitance + varactor_capacitance(vt);
        for (int index = 0; index < 6; index++)
            if (code[index]) total -= step_capacitance[index];
        return total;
    endfunction

    // Per side, w^2 L (C + Cr (w / wr)^2) = 1, where Cr stands for the part of
    // the capacitance that grows with the swing and so with frequency. The
    // root is taken in the form that stays exact as Cr goes to zero.
    function automatic real frequency(input logic [5:0] code, input real vt);
        real lc;
        real quartic;
        real omega_squared;
        lc            = inductance * tank_capacitance(code, vt);
        if (lc <= 0.0) $fatal(1, "manor_vco: tank capacitance at code %0d is not positive", code);
        quartic       = inductance * rising_capacitance / (2.0 * PI * REFERENCE) ** 2;
        omega_squared = 2.0 / (lc + $sqrt(lc * lc + 4.0 * quartic));
        return $sqrt(omega_squared) / (2.0 * PI);
    endfunction

    // ------------------------------------------------------------------------------
    // Start-up
    // ------------------------------------------------------------------------------

    logic oscillating;
    int   start_request;
    int   start_generation;

    initial begin
        string path;
        if (!$value$plusargs("vco_parameters=%s", path)) path = PARAMETERS;
        read_parameters(path);
        oscillating      = 1'b0;
        start_request    = 0;
        start_generation = 0;
    end

    always @(posedge en) begin
        start_generation++;
        start_request <= #(startup_delay * 1.0e9) start_generation;
    end

    always @(negedge en) begin
        start_generation++;
        oscillating = 1'b0;
    end

    always @(start_request)
        if (start_request == start_generation && en) oscillating = 1'b1;

    // ------------------------------------------------------------------------------
    // Divide-by-64 from a real-valued phase
    // ------------------------------------------------------------------------------

    // phase counts carrier cycles since the last toggle of div64, which comes
    // after 32. Every change of frequency advances the phase at the old rate
    // and schedules the toggle again, and a stale toggle is dropped by its
    // generation number.
    real     phase;
    realtime stamp;
    int      edge_request;
    int      edge_generation;

    initial begin
        div64           = 1'b0;
        carrier_hz      = 0.0;
        phase           = 0.0;
        stamp           = 0.0;
        edge_request    = 0;
        edge_generation = 0;
    end

    task automatic schedule_edge();
        edge_generation++;
        if (carrier_hz > 0.0)
            edge_request <= #((32.0 - phase) / carrier_hz * 1.0e9) edge_generation;
    endtask

    always @(oscillating or band or park or vtune) begin
        phase += carrier_hz * ($realtime - stamp) * 1.0e-9;
        stamp  = $realtime;
        if (oscillating) begin
            carrier_hz = frequency(band, control_voltage(park, vtune));
        end else begin
            carrier_hz = 0.0;
            phase      = 0.0;
            div64      = 1'b0;
        end
        schedule_edge();
    end

    always @(edge_request)
        if (edge_request == edge_generation && oscillating) begin
            div64 = ~div64;
            phase = 0.0;
            stamp = $realtime;
            schedule_edge();
        end

endmodule
