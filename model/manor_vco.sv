// ------------------------------------------------------------------------------
// manor_vco.sv    Real-number model of the VCO and divider
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module manor_vco #(
    parameter string PARAMETERS = "model/typical.params"
) (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       park,
    input  logic [5:0] band,
    input  logic [4:0] amp,
    input  real        vtune,
    output logic       div64,
    output logic       above,
    output real        carrier_hz,
    output real        swing
);

    localparam real PI        = 3.141592653589793;
    localparam real REFERENCE = 1.0e10;
    localparam real MARGIN    = 0.2;
    localparam int  COUNT     = 32;
    localparam int  TOP       = 63;

    // The comparator's SR latch settles this long after a reference edge
    localparam real LATCH_NS  = 0.5;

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
    real tail_fixed;
    real tail_bend;
    real tail_step [5];
    real coil_loss;
    real on_loss;
    real off_loss;
    real fixed_loss;
    real pair_gm;
    real pair_loss;
    real shift_on [2];
    real shift_off [2];
    real target_swing;

    function automatic void read_parameters(input string path);
        int            file;
        int            index;
        string         line;
        string         name;
        real           value;
        reg [8*32-1:0] word;
        string         names [COUNT];
        real           values [COUNT];
        bit            seen [COUNT];

        names = '{"inductance_h", "zero_code_f", "step_0_f", "step_1_f", "step_2_f", "step_3_f",
                  "step_4_f", "step_5_f", "rising_f", "varactor_1_f_v", "varactor_2_f_v2",
                  "varactor_3_f_v3", "supply_v", "startup_s", "tail_fixed_a", "tail_bit_0_a",
                  "tail_bit_1_a", "tail_bit_2_a", "tail_bit_3_a", "tail_bit_4_a", "coil_loss_a_v",
                  "on_loss_a_v", "off_loss_a_v", "fixed_loss_a_v", "pair_gm_a_v", "pair_loss_a_v3",
                  "shift_on_f_v", "shift_on_f_v2", "shift_off_f_v", "shift_off_f_v2",
                  "target_swing_v", "tail_bend_a"};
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
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        foreach (seen[slot])
            if (!seen[slot]) $fatal(1, "manor_vco: %s lacks %s", path, names[slot]);

        inductance            = values[0];
        zero_code_capacitance = values[1];
        foreach (step_capacitance[slot]) step_capacitance[slot] = values[2 + slot];
        rising_capacitance    = values[8];
        foreach (varactor_slope[term]) varactor_slope[term] = values[9 + term];
        supply                = values[12];
        startup_delay         = values[13];
        tail_fixed            = values[14];
        foreach (tail_step[slot]) tail_step[slot] = values[15 + slot];
        coil_loss             = values[20];
        on_loss               = values[21];
        off_loss              = values[22];
        fixed_loss            = values[23];
        pair_gm               = values[24];
        pair_loss             = values[25];
        shift_on              = '{values[26], values[27]};
        shift_off             = '{values[28], values[29]};
        target_swing          = values[30];
        tail_bend             = values[31];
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
    function automatic real tank_frequency(input real capacitance);
        real lc;
        real quartic;
        real omega_squared;
        lc            = inductance * capacitance;
        if (lc <= 0.0) $fatal(1, "manor_vco: tank capacitance %e F is not positive", capacitance);
        quartic       = inductance * rising_capacitance / (2.0 * PI * REFERENCE) ** 2;
        omega_squared = 2.0 / (lc + $sqrt(lc * lc + 4.0 * quartic));
        return $sqrt(omega_squared) / (2.0 * PI);
    endfunction

    // At an amplitude code other than 16 the swing's own capacitance moves
    // the tank by its change from the swing at amp = 16
    function automatic real frequency(input logic [5:0] code, input real vt, input logic [4:0] level);
        real capacitance;
        capacitance = tank_capacitance(code, vt);
        if (level != 5'd16)
            capacitance += swing_capacitance(code, tank_swing(code, level))
                         - swing_capacitance(code, tank_swing(code, 5'd16));
        return tank_frequency(capacitance);
    endfunction

    // ------------------------------------------------------------------------------
    // Swing
    // ------------------------------------------------------------------------------

    function automatic real tail_current(input logic [4:0] level);
        real total;
        total = tail_fixed + tail_bend * real'(level) * real'(level);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (level[bit_index]) total += tail_step[bit_index];
        return total;
    endfunction

    // Coil loss falls as 1/f^2, a bank unit's loss rises as f^2, on or off.
    // A set band bit switches its units off.
    function automatic real tank_conductance(input logic [5:0] code, input real f);
        real scaled;
        scaled = f / REFERENCE;
        return coil_loss / (scaled * scaled) + fixed_loss
             + (on_loss * (TOP - code) + off_loss * code) / TOP * scaled * scaled;
    endfunction

    // V (G + lambda V^2) = I sqrt(1 - G / gm) with gm = gm1 sqrt(I / 1 mA), solved
    // by bisection. Below the start-up limit, gm <= G, there is no swing.
    function automatic real steady_swing(input logic [5:0] code, input real current);
        real loss;
        real gm;
        real drive;
        real low;
        real high;
        real middle;
        loss  = tank_conductance(code, tank_frequency(tank_capacitance(code, supply / 2.0)));
        gm    = pair_gm * $sqrt(current / 1.0e-3);
        if (gm <= loss) return 0.0;
        drive = current * $sqrt(1.0 - loss / gm);
        low   = 0.0;
        high  = drive / loss;
        repeat (80) begin
            middle = (low + high) / 2.0;
            if (middle * (loss + pair_loss * middle * middle) < drive) low = middle;
            else                                                      high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    function automatic real tank_swing(input logic [5:0] code, input logic [4:0] level);
        return steady_swing(code, tail_current(level));
    endfunction

    function automatic real swing_capacitance(input logic [5:0] code, input real level);
        real on;
        real off;
        on  = real'(TOP - code) / TOP;
        off = real'(code) / TOP;
        return on * level * (shift_on[0] + shift_on[1] * level)
             + off * level * (shift_off[0] + shift_off[1] * level);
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
        swing           = 0.0;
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

    always @(oscillating or band or amp or park or vtune) begin
        phase += carrier_hz * ($realtime - stamp) * 1.0e-9;
        stamp  = $realtime;
        if (oscillating) begin
            carrier_hz = frequency(band, control_voltage(park, vtune), amp);
            swing      = tank_swing(band, amp);
        end else begin
            carrier_hz = 0.0;
            swing      = 0.0;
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

    // ------------------------------------------------------------------------------
    // Amplitude comparator
    // ------------------------------------------------------------------------------

    // The latch compares the swing on every rising edge of ref, and its
    // output holds until the next one
    initial above = 1'b0;

    always @(posedge ref_clk)
        above <= #(LATCH_NS) swing > target_swing;

endmodule
