// ============================================================================
// fencol_column.sv  -  Real-number model of the FENCOL analog core
// ============================================================================

`timescale 1ns/1ps

module fencol_column (
    input  logic        pre_b,
    input  logic        rfsh,
    input  logic        eval,
    input  logic        samp,
    input  logic [5:0]  pos,
    input  logic [5:0]  neg,
    input  logic        cmp_clk,
    input  logic        wen_c,
    input  logic [15:0] wsel_c,
    input  logic        wdata_c,
    input  logic [15:0] in_c,
    output logic        dec,
    output logic        trip
);

    localparam int ROWS       = 16;
    localparam int CAPACITORS = 6;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Read at time 0 from the file named by +fencol_params=PATH, one
    // "name value" pair a line in SI units, # starting a comment line. The
    // model stops with $fatal on a missing plusarg or file, an unknown or
    // repeated name, a value that is no number, or a missing name below.
    //
    //   vdd                  supply
    //   step                 one-row step on A from VDD
    //   step_droop           loss of a row's current at droop_depth below VDD
    //   droop_depth          drop of A at which step_droop is stated
    //   r_swing              fall of R at isolation, full scale
    //   c_a, c_b, c_ab       A and B to ground, A to B, every share open
    //   capacitor_0..5       reference capacitors 8u 4u 2u 1u 1u u/2
    //   plate_p_0..5         what plate p adds to its bitline once shared
    //   plate_m_0..5         what plate m adds to its bitline once shared
    //   vref_0..5            level across each capacitor after isolation
    //   lift_0..5            rise of plate p above VDD after isolation
    //   offset               B minus A at which DEC turns high
    //   pulse_time           read pulse, EVAL to the trip
    //   decision_time        comparator clock to DEC
    //
    // Mismatch, zero unless given:
    //
    //   row_deviation_0..15  relative step error of each row
    //   replica_deviation    relative swing error of the replica
    //   offset_mismatch      added to offset

    localparam int REQUIRED = 41;
    localparam int OPTIONAL = ROWS + 2;
    localparam int NAMES    = REQUIRED + OPTIONAL;

    string names [0:NAMES-1];
    real   values[0:NAMES-1];
    bit    given [0:NAMES-1];
    bit    loaded = 1'b0;

    real vdd;
    real step;
    real step_droop;
    real droop_depth;
    real r_swing;
    real c_a;
    real c_b;
    real capacitor[0:CAPACITORS-1];
    real plate_p  [0:CAPACITORS-1];
    real plate_m  [0:CAPACITORS-1];
    real vref     [0:CAPACITORS-1];
    real lift     [0:CAPACITORS-1];
    real c_ab;
    real offset;
    real pulse_time;
    real decision_time;
    real row_deviation[0:ROWS-1];
    real replica_deviation;
    real offset_mismatch;

    function automatic int index_of(input string name);
        for (int n = 0; n < NAMES; n++)
            if (names[n] == name)
                return n;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    initial begin : read_parameters
        string  path, line, name, text, extra;
        integer file, count, number_line, slot;
        real    number;

        // names, required first
        names[0] = "vdd";          names[1] = "step";
        names[2] = "step_droop";   names[3] = "droop_depth";
        names[4] = "r_swing";      names[5] = "c_a";
        names[6] = "c_b";          names[7] = "offset";
        names[8] = "pulse_time";   names[9] = "decision_time";
        for (int k = 0; k < CAPACITORS; k++) begin
            names[10 + k] = $sformatf("capacitor_%0d", k);
            names[16 + k] = $sformatf("plate_p_%0d", k);
            names[22 + k] = $sformatf("plate_m_%0d", k);
            names[28 + k] = $sformatf("vref_%0d", k);
            names[34 + k] = $sformatf("lift_%0d", k);
        end
        names[40] = "c_ab";
        for (int i = 0; i < ROWS; i++)
            names[REQUIRED + i] = $sformatf("row_deviation_%0d", i);
        names[REQUIRED + ROWS]     = "replica_deviation";
        names[REQUIRED + ROWS + 1] = "offset_mismatch";
        for (int n = 0; n < NAMES; n++) begin
            values[n] = 0.0;
            given[n]  = 1'b0;
        end

        // file
        if (!$value$plusargs("fencol_params=%s", path))
            $fatal(1, "fencol_column: no +fencol_params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fencol_column: cannot read %s", path);
        number_line = 0;
        while ($fgets(line, file)) begin
            number_line++;
            name  = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name == "" || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "fencol_column: %s line %0d is not a name and a value", path, number_line);
            slot = index_of(name);
            if (slot < 0)
                $fatal(1, "fencol_column: %s line %0d names no parameter: %s", path, number_line, name);
            if (given[slot])
                $fatal(1, "fencol_column: %s gives %s twice", path, name);
            if ($sscanf(text, "%f%s", number, extra) != 1 || number != number
                || number > 1.0e30 || number < -1.0e30)
                $fatal(1, "fencol_column: %s line %0d has no number for %s: %s", path, number_line, name, text);
            values[slot] = number;
            given[slot]  = 1'b1;
        end
        $fclose(file);
        for (int n = 0; n < REQUIRED; n++)
            if (!given[n])
                $fatal(1, "fencol_column: %s lacks the parameter %s", path, names[n]);

        // values
        vdd           = value_of("vdd");
        step          = value_of("step");
        step_droop    = value_of("step_droop");
        droop_depth   = value_of("droop_depth");
        r_swing       = value_of("r_swing");
        c_a           = value_of("c_a");
        c_b           = value_of("c_b");
        for (int k = 0; k < CAPACITORS; k++) begin
            capacitor[k] = values[10 + k];
            plate_p[k]   = values[16 + k];
            plate_m[k]   = values[22 + k];
            vref[k]      = values[28 + k];
            lift[k]      = values[34 + k];
        end
        c_ab          = value_of("c_ab");
        offset        = value_of("offset");
        pulse_time    = value_of("pulse_time");
        decision_time = value_of("decision_time");
        for (int i = 0; i < ROWS; i++)
            row_deviation[i] = values[REQUIRED + i];
        replica_deviation = value_of("replica_deviation");
        offset_mismatch   = value_of("offset_mismatch");

        if (vdd <= 0.0 || step <= 0.0 || droop_depth <= 0.0 || r_swing <= 0.0
            || c_a <= 0.0 || c_b <= 0.0 || c_ab < 0.0 || pulse_time <= 0.0 || decision_time < 0.0)
            $fatal(1, "fencol_column: %s holds a level, capacitance or time that is not positive", path);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Template and write port
    // ------------------------------------------------------------------------
    // rfsh is not used. The refresh only keeps the stored zeros' stacks from
    // taking charge from A, which the model never does.

    logic [ROWS-1:0] stored = '0;

    always @(wen_c, wsel_c, wdata_c)
        if (wen_c === 1'b1)
            for (int i = 0; i < ROWS; i++)
                if (wsel_c[i] === 1'b1)
                    stored[i] = wdata_c;

    // ------------------------------------------------------------------------
    // Bitlines and the reference
    // ------------------------------------------------------------------------
    // a, b and r are the levels of A, B and R in volts. Each reference
    // capacitor keeps the levels of its two plates, p (sampled on VDD) and m
    // (sampled on R).

    real a = 0.0;
    real b = 0.0;
    real r = 0.0;
    real plate_p_level[0:CAPACITORS-1];
    real plate_m_level[0:CAPACITORS-1];
    int  side[0:CAPACITORS-1];     // +1: p on A, m on B; -1: p on B, m on A; 0: open

    initial
        for (int k = 0; k < CAPACITORS; k++) begin
            plate_p_level[k] = 0.0;
            plate_m_level[k] = 0.0;
            side[k]          = 0;
        end

    // precharge and sampling
    always @(pre_b, samp, loaded)
        if (loaded) begin
            if (pre_b === 1'b0) begin
                a = vdd;
                b = vdd;
                r = vdd;
            end
            if (samp === 1'b1)
                for (int k = 0; k < CAPACITORS; k++) begin
                    plate_p_level[k] = vdd;
                    plate_m_level[k] = r;
                end
        end

    // Bottom-plate sampling: plate m leaves R with each capacitor's own
    // measured reference across it, scaled by the replica's swing. The
    // capacitors differ by a few mV because their switches inject unequal
    // charge, and the sampling switch's charge lifts both floating plates by
    // lift, which matters through the plate parasitics.
    always @(negedge samp)
        if (loaded)
            for (int k = 0; k < CAPACITORS; k++) begin
                plate_p_level[k] = vdd + lift[k];
                plate_m_level[k] = plate_p_level[k] - vref[k] / r_swing * (vdd - r);
            end

    // ------------------------------------------------------------------------
    // Read pulse
    // ------------------------------------------------------------------------
    // Every matched row draws a current that falls linearly with the bitline's
    // drop x, by step_droop at x = droop_depth. With k = step_droop /
    // droop_depth, rows of total strength s take A down by
    // (1 - exp(-k s)) / k, and one row's strength gives exactly the measured
    // step from VDD.

    real pulse_start;

    function automatic real droop_rate();
        return step_droop / droop_depth;
    endfunction

    function automatic real bitline_drop(input real strength);
        real k;
        k = droop_rate();
        if (k < 1.0e-9 && k > -1.0e-9)
            return strength;
        return (1.0 - $exp(-k * strength)) / k;
    endfunction

    function automatic real row_strength();
        real k;
        k = droop_rate();
        if (k < 1.0e-9 && k > -1.0e-9)
            return step;
        return -$ln(1.0 - k * step) / k;
    endfunction

    function automatic real matched_strength(input logic [ROWS-1:0] word);
        real total;
        total = 0.0;
        for (int i = 0; i < ROWS; i++)
            if (word[i] === 1'b1 && stored[i] === 1'b1)
                total += row_strength() * (1.0 + row_deviation[i]);
        return total;
    endfunction

    // Applies the share of the pulse that ran, from pulse_start to now.
    task automatic discharge(input real fraction);
        a = vdd - bitline_drop(fraction * matched_strength(in_c));
        b = vdd - (vdd - a) * c_ab / (c_b + c_ab);
        r = vdd - fraction * r_swing * (1.0 + replica_deviation);
        if (samp === 1'b1)
            for (int k = 0; k < CAPACITORS; k++)
                plate_m_level[k] = r;
    endtask

    initial trip = 1'b0;

    always @(negedge pre_b)
        trip <= 1'b0;

    // The logic releases precharge on the edge that raises eval, so pre_b is
    // read when the pulse ends rather than as it starts.
    always @(posedge eval)
        if (loaded) begin
            pulse_start = $realtime;
            #(pulse_time * 1.0e9);
            if (eval === 1'b1 && pre_b === 1'b1) begin
                discharge(1.0);
                trip = 1'b1;
            end
        end

    // Eval falling before the timing bitline trips ends the pulse early, and
    // trip stays low.
    always @(negedge eval)
        if (loaded && pre_b === 1'b1 && trip !== 1'b1 && $realtime > pulse_start)
            discharge(($realtime - pulse_start) / (pulse_time * 1.0e9));

    // ------------------------------------------------------------------------
    // Charge sharing
    // ------------------------------------------------------------------------
    // A and B each hold their own capacitance to ground plus the parasitics
    // of the plates joined to them. The joined capacitors sit between A and
    // B beside c_ab. A new capacitor brings the charge of its two plates,
    // and the two node equations are solved for the new levels.

    task automatic share(input int k, input int polarity);
        real ground_a, ground_b, across, charge_a, charge_b, determinant;
        real held;

        ground_a = c_a;
        ground_b = c_b;
        across   = c_ab;
        for (int j = 0; j < CAPACITORS; j++)
            if (side[j] != 0) begin
                ground_a += (side[j] > 0) ? plate_p[j] : plate_m[j];
                ground_b += (side[j] > 0) ? plate_m[j] : plate_p[j];
                across   += capacitor[j];
            end
        charge_a = ground_a * a + across * (a - b);
        charge_b = ground_b * b + across * (b - a);

        held = capacitor[k] * (plate_p_level[k] - plate_m_level[k]);
        if (polarity > 0) begin
            charge_a += held + plate_p[k] * plate_p_level[k];
            charge_b += -held + plate_m[k] * plate_m_level[k];
            ground_a += plate_p[k];
            ground_b += plate_m[k];
        end else begin
            charge_a += -held + plate_m[k] * plate_m_level[k];
            charge_b += held + plate_p[k] * plate_p_level[k];
            ground_a += plate_m[k];
            ground_b += plate_p[k];
        end
        across += capacitor[k];
        side[k] = polarity;

        determinant = (ground_a + across) * (ground_b + across) - across * across;
        a = ((ground_b + across) * charge_a + across * charge_b) / determinant;
        b = ((ground_a + across) * charge_b + across * charge_a) / determinant;
    endtask

    // Opening a capacitor leaves its plates where A and B were.
    task automatic open_capacitor(input int k);
        if (side[k] > 0) begin
            plate_p_level[k] = a;
            plate_m_level[k] = b;
        end else if (side[k] < 0) begin
            plate_p_level[k] = b;
            plate_m_level[k] = a;
        end
        side[k] = 0;
    endtask

    for (genvar k = 0; k < CAPACITORS; k++) begin : switches
        always @(pos[k], neg[k])
            if (loaded) begin
                if (pos[k] === 1'b1 && neg[k] === 1'b1)
                    $error("fencol_column: capacitor %0d joined in both polarities", k);
                else if (pos[k] === 1'b1 && side[k] == 0)
                    share(k, 1);
                else if (neg[k] === 1'b1 && side[k] == 0)
                    share(k, -1);
                else if (pos[k] !== 1'b1 && neg[k] !== 1'b1 && side[k] != 0)
                    open_capacitor(k);
            end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // inp is B and inn is A, so DEC is high when B stands above A by more
    // than the offset. The output latch holds DEC through the reset phase.

    real decided_a;
    real decided_b;

    initial dec = 1'b0;

    always @(posedge cmp_clk)
        if (loaded) begin
            decided_a = a;
            decided_b = b;
            dec <= #(decision_time * 1.0e9) (b - a > offset + offset_mismatch);
        end

endmodule
