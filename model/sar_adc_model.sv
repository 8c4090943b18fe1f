// Real-number model of the converter's analog front end

`timescale 1ns / 1ps

module sar_adc_model (
    input  logic       clk,     // controller clock; the latch decides on its falling edge
    input  logic       sample,  // high while the samplers track
    input  logic       split,   // high while the LSB group is off the sampled node
    input  logic [9:0] dp,      // DAC register; the N array takes ~dp
    input  logic [9:1] share,   // high while both plates of bit k float on the vcm bus
    input  real        vin,     // differential input at the sources (inp - inn), volts, 0.6 V common mode
    output logic       comp     // held decision, 1 when the P top plate is above the N one (keep the bit)
);

    localparam int BITS = 10;
    localparam int SPLIT_BIT = 6;
    localparam int TABLE_SIZE = 64;
    localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;

    // Parameters of the corner or sample
    // Charges are in fC and capacitances in fF, so their ratio is in volts.
    real weight_p [BITS];       // charge that bit k's driver pushes onto the top plate, 0 to VREF
    real weight_n [BITS];
    real c_total_p, c_total_n;  // joined top plate, array and parasitic
    real c_lsb_p, c_lsb_n;      // LSB group and its wiring
    real common_mode;
    real source_ohm;
    real offset_mv;
    real preamp_noise_uv;
    real latch_noise_uv;
    real temperature_c;
    real track_step_ns;
    real vref;

    // vcm bus of the merged-capacitor search
    real bus_capacitance_ff;    // decoupling capacitor, switches and wiring, no plates
    real bus_divider_v;         // level that the divider holds
    real bus_divider_mohm;      // divider's Thevenin resistance
    real bus_start_v;           // bus at time zero

    // Nonlinear top-plate charge against differential input, fC
    int  charge_points;
    real charge_vd [TABLE_SIZE];
    real charge_p [TABLE_SIZE];
    real charge_n [TABLE_SIZE];

    // Sampler on-resistance against its input voltage
    int  ron_points;
    real ron_v [TABLE_SIZE];
    real ron_ohm [TABLE_SIZE];

    // Charge left on the top plate when the sampler opens, against its input voltage
    int  pedestal_points;
    real pedestal_v [TABLE_SIZE];
    real pedestal_fc [TABLE_SIZE];

    bit noise_on;
    longint unsigned noise_state;

    // State of the conversion
    real track_p, track_n;       // top plates while tracking
    real held_p, held_n;         // charge held on each sampled node, with noise
    real clean_p, clean_n;       // the same charge without noise
    real lsb_p, lsb_n;           // charge held on each LSB group
    real lsb_level;              // common level of the shorted LSB plates
    bit  split_tracking;         // split as the last tracking step saw it
    bit  tracked;                // a tracking step has run since the last hold
    real top_p, top_n;
    real hold_level_p [BITS];    // bottom plates at the hold, as a share of VREF
    real hold_level_n [BITS];
    logic [9:1] hold_share;      // pairs on the bus at the hold, all of them in mode 1
    real hold_bus;
    real bus;                    // vcm bus
    real bus_loaded_ff;          // bus and the plates on it
    logic [9:0] seen_dp;         // register and share at the last bus step
    logic [9:1] seen_share;

    // Fill the design's nominal values at tt
    // The parasitic, Ron and noise are rounded from the model's own block runs at tt.
    function automatic void set_nominal();
        real unit_ff;
        unit_ff = 9.245;
        for (int k = 0; k < BITS; k++) begin
            weight_p[k] = 1.2 * unit_ff * (2.0 ** k);
            weight_n[k] = weight_p[k];
        end
        c_lsb_p = 64.0 * unit_ff + 5.0;
        c_lsb_n = c_lsb_p;
        c_total_p = 1024.0 * unit_ff + 135.0;
        c_total_n = c_total_p;
        common_mode = 0.6;
        source_ohm = 2000.0;
        offset_mv = 0.0;
        preamp_noise_uv = 185.0;
        latch_noise_uv = 141.0;
        temperature_c = 27.0;
        track_step_ns = 1.0;
        charge_points = 2;
        charge_vd[0] = -1.5;
        charge_vd[1] = 1.5;
        for (int i = 0; i < 2; i++) begin
            charge_p[i] = 0.0;
            charge_n[i] = 0.0;
        end
        ron_points = 1;
        ron_v[0] = 0.6;
        ron_ohm[0] = 160.0;
        pedestal_points = 1;
        pedestal_v[0] = 0.6;
        pedestal_fc[0] = 0.0;
        vref = 1.2;
        bus_capacitance_ff = 20000.0;
        bus_divider_v = 0.6;
        bus_divider_mohm = 1.0;
        bus_start_v = -1.0;
    endfunction

    // Store one parameter line, 0 for a name the model does not know
    function automatic int set_parameter(string name, real value);
        int index;
        if (name == "c_total_p") c_total_p = value;
        else if (name == "c_total_n") c_total_n = value;
        else if (name == "c_lsb_p") c_lsb_p = value;
        else if (name == "c_lsb_n") c_lsb_n = value;
        else if (name == "common_mode_v") common_mode = value;
        else if (name == "source_ohm") source_ohm = value;
        else if (name == "offset_mv") offset_mv = value;
        else if (name == "preamp_noise_uv") preamp_noise_uv = value;
        else if (name == "latch_noise_uv") latch_noise_uv = value;
        else if (name == "temperature_c") temperature_c = value;
        else if (name == "track_step_ns") track_step_ns = value;
        else if (name == "charge_points") charge_points = int'(value);
        else if (name == "ron_points") ron_points = int'(value);
        else if (name == "pedestal_points") pedestal_points = int'(value);
        else if (name == "vref_v") vref = value;
        else if (name == "bus_capacitance_ff") bus_capacitance_ff = value;
        else if (name == "bus_divider_v") bus_divider_v = value;
        else if (name == "bus_divider_mohm") bus_divider_mohm = value;
        else if (name == "bus_start_v") bus_start_v = value;
        else if ($sscanf(name, "weight_p%d", index) == 1 && index >= 0 && index < BITS) weight_p[index] = value;
        else if ($sscanf(name, "weight_n%d", index) == 1 && index >= 0 && index < BITS) weight_n[index] = value;
        else if ($sscanf(name, "charge_vd%d", index) == 1 && index >= 0 && index < TABLE_SIZE) charge_vd[index] = value;
        else if ($sscanf(name, "charge_p%d", index) == 1 && index >= 0 && index < TABLE_SIZE) charge_p[index] = value;
        else if ($sscanf(name, "charge_n%d", index) == 1 && index >= 0 && index < TABLE_SIZE) charge_n[index] = value;
        else if ($sscanf(name, "ron_v%d", index) == 1 && index >= 0 && index < TABLE_SIZE) ron_v[index] = value;
        else if ($sscanf(name, "ron_ohm%d", index) == 1 && index >= 0 && index < TABLE_SIZE) ron_ohm[index] = value;
        else if ($sscanf(name, "pedestal_v%d", index) == 1 && index >= 0 && index < TABLE_SIZE) pedestal_v[index] = value;
        else if ($sscanf(name, "pedestal_fc%d", index) == 1 && index >= 0 && index < TABLE_SIZE) pedestal_fc[index] = value;
        else return 0;
        return 1;
    endfunction

    // Accept only digits, sign, point and exponent in a value
    function automatic bit is_number(string text);
        if (text.len() == 0) return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "+" || text[i] == "-" || text[i] == "."
                  || text[i] == "e" || text[i] == "E"))
                return 1'b0;
        return 1'b1;
    endfunction

    // Read the parameter file of the run
    function automatic int read_parameters(string path);
        int file;
        int count;
        string line;
        string name;
        string text;
        real value;
        file = $fopen(path, "r");
        if (file == 0) return -1;
        count = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            if ($sscanf(line, "%s = %s", name, text) != 2 || !is_number(text)
                || $sscanf(text, "%f", value) != 1 || set_parameter(name, value) == 0) begin
                $display("sar_adc_model: error: cannot use '%s' in %s", line, path);
                $fclose(file);
                return -1;
            end
            count++;
        end
        $fclose(file);
        return count;
    endfunction

    // Interpolate a table, holding its end values
    localparam int INPUT_CHARGE_P = 0, INPUT_CHARGE_N = 1, RON = 2, PEDESTAL = 3;

    function automatic real table_x(input int table_id, input int i);
        case (table_id)
            INPUT_CHARGE_P, INPUT_CHARGE_N: return charge_vd[i];
            RON: return ron_v[i];
            default: return pedestal_v[i];
        endcase
    endfunction

    function automatic real table_y(input int table_id, input int i);
        case (table_id)
            INPUT_CHARGE_P: return charge_p[i];
            INPUT_CHARGE_N: return charge_n[i];
            RON: return ron_ohm[i];
            default: return pedestal_fc[i];
        endcase
    endfunction

    function automatic real lookup(input int table_id, input real x);
        int points;
        real x0, x1;
        case (table_id)
            INPUT_CHARGE_P, INPUT_CHARGE_N: points = charge_points;
            RON: points = ron_points;
            default: points = pedestal_points;
        endcase
        if (points <= 1 || x <= table_x(table_id, 0)) return table_y(table_id, 0);
        for (int i = 1; i < points; i++) begin
            x0 = table_x(table_id, i - 1);
            x1 = table_x(table_id, i);
            if (x <= x1)
                return table_y(table_id, i - 1)
                       + (table_y(table_id, i) - table_y(table_id, i - 1)) * (x - x0) / (x1 - x0);
        end
        return table_y(table_id, points - 1);
    endfunction

    // Draw a seeded Gaussian by Box-Muller on a 64-bit linear congruential generator
    function automatic real uniform();
        noise_state = noise_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // Bottom plate of bit k as a share of VREF
    // A driven plate is high on P when the bit is 0 and on N when it is 1, and a
    // shared plate sits on the bus.
    function automatic real level_p(input int k, input logic [9:0] register, input logic [9:1] shared,
                                    input real bus_v);
        if (k > 0 && shared[k]) return bus_v / vref;
        return 1.0 - real'(register[k]);
    endfunction

    function automatic real level_n(input int k, input logic [9:0] register, input logic [9:1] shared,
                                    input real bus_v);
        if (k > 0 && shared[k]) return bus_v / vref;
        return real'(register[k]);
    endfunction

    // Charge pushed onto each top plate since the hold
    function automatic real dac_charge_p(input logic [9:0] register, input logic [9:1] shared,
                                         input real bus_v, input bit with_lsb);
        real sum;
        sum = 0.0;
        for (int k = 0; k < BITS; k++)
            if (with_lsb || k >= SPLIT_BIT)
                sum += weight_p[k] * (level_p(k, register, shared, bus_v) - hold_level_p[k]);
        return sum;
    endfunction

    function automatic real dac_charge_n(input logic [9:0] register, input logic [9:1] shared,
                                         input real bus_v, input bit with_lsb);
        real sum;
        sum = 0.0;
        for (int k = 0; k < BITS; k++)
            if (with_lsb || k >= SPLIT_BIT)
                sum += weight_n[k] * (level_n(k, register, shared, bus_v) - hold_level_n[k]);
        return sum;
    endfunction

    // Top plates from charge conservation on each side
    // Each side holds c (v - vcm) + q(vd) = held + dac. The nonlinear charge q is a
    // few fC against pF, so a fixed-point iteration on vd converges in a few steps.
    // The result goes to solved_p and solved_n, because Icarus takes no output ports on functions.
    real solved_p, solved_n;

    function automatic void solve_top(input logic [9:0] register, input logic [9:1] shared, input real bus_v,
                                      input bit with_lsb, input real charge_held_p, input real charge_held_n);
        real cap_p, cap_n, free_p, free_n, difference, voltage_p, voltage_n;
        cap_p = with_lsb ? c_total_p : c_total_p - c_lsb_p;
        cap_n = with_lsb ? c_total_n : c_total_n - c_lsb_n;
        free_p = charge_held_p + dac_charge_p(register, shared, bus_v, with_lsb);
        free_n = charge_held_n + dac_charge_n(register, shared, bus_v, with_lsb);
        voltage_p = common_mode + free_p / cap_p;
        voltage_n = common_mode + free_n / cap_n;
        for (int i = 0; i < 6; i++) begin
            difference = voltage_p - voltage_n;
            voltage_p = common_mode + (free_p - lookup(INPUT_CHARGE_P, difference)) / cap_p;
            voltage_n = common_mode + (free_n - lookup(INPUT_CHARGE_N, difference)) / cap_n;
        end
        solved_p = voltage_p;
        solved_n = voltage_n;
    endfunction

    // Exact binary search on the last held charge, without noise
    // A hold with every pair on the bus starts the merged-capacitor search, in which
    // pair k leaves the bus for its decided levels and bit 0 stays put. The bus keeps
    // its level from the hold.
    function automatic logic [9:0] expected_code();
        logic [9:0] register;
        logic [9:1] shared;
        bit decision;
        if (hold_share == '1) begin
            register = MID_CODE;
            shared = '1;
            for (int k = BITS - 1; k >= 1; k--) begin
                solve_top(register, shared, hold_bus, 1'b1, clean_p + lsb_p, clean_n + lsb_n);
                register[k] = (solved_p - solved_n) * 1e3 - offset_mv > 0.0;
                shared[k] = 1'b0;
            end
            solve_top(register, shared, hold_bus, 1'b1, clean_p + lsb_p, clean_n + lsb_n);
            decision = (solved_p - solved_n) * 1e3 - offset_mv > 0.0;
            return {register[9:1], decision};
        end
        register = '0;
        for (int k = BITS - 1; k >= 0; k--) begin
            register[k] = 1'b1;
            solve_top(register, '0, hold_bus, 1'b1, clean_p + lsb_p, clean_n + lsb_n);
            if ((solved_p - solved_n) * 1e3 - offset_mv <= 0.0)
                register[k] = 1'b0;
        end
        return register;
    endfunction

    // Load the parameters
    initial begin
        string path;
        int seed;
        int count;
        set_nominal();
        if ($value$plusargs("params=%s", path)) begin
            count = read_parameters(path);
            if (count < 0) begin
                $display("sar_adc_model: error: cannot read %s", path);
                $fatal(1);
            end
            if (charge_points < 1 || charge_points > TABLE_SIZE || ron_points < 1 || ron_points > TABLE_SIZE
                || pedestal_points < 1 || pedestal_points > TABLE_SIZE) begin
                $display("sar_adc_model: error: a table of %s has no points or more than %0d", path, TABLE_SIZE);
                $fatal(1);
            end
            $display("sar_adc_model: %0d parameters from %s", count, path);
        end else
            $display("sar_adc_model: nominal parameters at tt");
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        noise_state = longint'(seed) * 64'd2654435761 + 64'd12345;
        noise_on = 1'b1;
        if ($test$plusargs("noise=0")) noise_on = 1'b0;
        track_p = common_mode;
        track_n = common_mode;
        held_p = 0.0;
        held_n = 0.0;
        clean_p = 0.0;
        clean_n = 0.0;
        lsb_p = 0.0;
        lsb_n = 0.0;
        lsb_level = common_mode;
        split_tracking = 1'b1;
        tracked = 1'b0;
        top_p = common_mode;
        top_n = common_mode;
        for (int k = 0; k < BITS; k++) begin
            hold_level_p[k] = 1.0 - real'(MID_CODE[k]);
            hold_level_n[k] = real'(MID_CODE[k]);
        end
        hold_share = '0;
        bus = bus_start_v < 0.0 ? bus_divider_v : bus_start_v;
        hold_bus = bus;
        bus_loaded_ff = bus_capacitance_ff;
        seen_dp = MID_CODE;
        seen_share = '0;
        comp = 1'b0;
    end

    // Step the vcm bus
    // Plates that join the bus bring the charge of their driven levels, and plates
    // that leave take none. The top-plate common mode is taken as constant, so the
    // plates' top sides drop out of the bus charge. While the LSB short is on, the
    // shorted LSB plates follow their own bottom plates.
    function automatic void step_bus(input real step_ns);
        real charge, added, lsb_added, lsb_before, plate_p, plate_n;
        charge = bus_loaded_ff * bus;
        added = 0.0;
        lsb_added = 0.0;
        lsb_before = 0.0;
        for (int k = 1; k < BITS; k++) begin
            plate_p = weight_p[k] / vref;
            plate_n = weight_n[k] / vref;
            if (share[k] === 1'b1 && seen_share[k] !== 1'b1) begin
                charge += weight_p[k] * (1.0 - real'(seen_dp[k])) + weight_n[k] * real'(seen_dp[k]);
                added += plate_p + plate_n;
                if (k < SPLIT_BIT) begin
                    lsb_added += weight_p[k] + weight_n[k];
                    lsb_before += weight_p[k] * (1.0 - real'(seen_dp[k])) + weight_n[k] * real'(seen_dp[k]);
                end
            end else if (share[k] !== 1'b1 && seen_share[k] === 1'b1) begin
                bus_loaded_ff -= plate_p + plate_n;
            end
        end
        if (added > 0.0) begin
            bus_loaded_ff += added;
            bus = charge / bus_loaded_ff;
            if (split === 1'b1)
                lsb_level += (lsb_added * bus / vref - lsb_before) / (c_lsb_p + c_lsb_n);
        end
        bus += (bus_divider_v - bus) * (1.0 - $exp(-step_ns / (bus_divider_mohm * bus_loaded_ff)));
        seen_dp = dp;
        seen_share = share;
    endfunction

    // Track each input through the source, the sampler and the sampled capacitance
    // The step is taken half a step after the input changes, so the two never race.
    initial begin
        real source_p, source_n, decay_p, decay_n;
        #0.5;
        forever begin
            step_bus(track_step_ns);
            if (sample) begin
                split_tracking = split;
                tracked = 1'b1;
                source_p = common_mode + 0.5 * vin;
                source_n = common_mode - 0.5 * vin;
                decay_p = track_step_ns * 1e-9 / ((source_ohm + lookup(RON, track_p))
                          * (c_total_p - c_lsb_p) * 1e-15);
                decay_n = track_step_ns * 1e-9 / ((source_ohm + lookup(RON, track_n))
                          * (c_total_n - c_lsb_n) * 1e-15);
                track_p += (source_p - track_p) * (1.0 - $exp(-decay_p));
                track_n += (source_n - track_n) * (1.0 - $exp(-decay_n));
            end
            #(track_step_ns);
        end
    end

    // Hold: the sampled node keeps its charge, the pedestal and kT/C on top
    // Split falls with sample in the controller, and the split switch lets the short go
    // only after the sampler has opened, so the hold takes split from the last tracking step.
    // A reset edge of sample from x is no hold, and skipping it keeps the noise draws
    // of four-state simulators in step with Verilator.
    always @(negedge sample) if (tracked) begin
        real difference, main_p, main_n, spread_p, spread_n;
        tracked = 1'b0;
        difference = track_p - track_n;
        main_p = c_total_p - (split_tracking ? c_lsb_p : 0.0);
        main_n = c_total_n - (split_tracking ? c_lsb_n : 0.0);
        clean_p = main_p * (track_p - common_mode) + lookup(INPUT_CHARGE_P, difference)
                  + lookup(PEDESTAL, track_p);
        clean_n = main_n * (track_n - common_mode) + lookup(INPUT_CHARGE_N, difference)
                  + lookup(PEDESTAL, track_n);
        lsb_p = split_tracking ? c_lsb_p * (lsb_level - common_mode) : 0.0;
        lsb_n = split_tracking ? c_lsb_n * (lsb_level - common_mode) : 0.0;
        hold_share = share;
        hold_bus = bus;
        for (int k = 0; k < BITS; k++) begin
            hold_level_p[k] = level_p(k, dp, share, bus);
            hold_level_n[k] = level_n(k, dp, share, bus);
        end
        held_p = clean_p;
        held_n = clean_n;
        if (noise_on) begin
            spread_p = $sqrt(BOLTZMANN * (temperature_c + 273.15) * main_p * 1e-15) * 1e15;
            spread_n = $sqrt(BOLTZMANN * (temperature_c + 273.15) * main_n * 1e-15) * 1e15;
            held_p += spread_p * gaussian();
            held_n += spread_n * gaussian();
        end
    end

    // Release of the LSB group
    // The short equalises the two LSB plates, which then float until the next join.
    always @(posedge split)
        lsb_level = (c_lsb_p * top_p + c_lsb_n * top_n) / (c_lsb_p + c_lsb_n);

    // Decide on the falling clock edge
    // The LSB group is joined once both split and sample are low. The controller
    // raises split on the falling edge of bit 0, so that decision still sees it low.
    always @(negedge clk) begin
        real difference;
        bit joined;
        joined = !split && !sample;
        if (sample !== 1'b0) begin
            top_p = track_p;
            top_n = track_n;
        end else begin
            solve_top(dp, share, bus, joined, held_p + (joined ? lsb_p : 0.0), held_n + (joined ? lsb_n : 0.0));
            top_p = solved_p;
            top_n = solved_n;
        end
        difference = (top_p - top_n) * 1e3 - offset_mv;

        // Draw comparator noise only for decisions the controller keeps
        if (noise_on && sample === 1'b0)
            difference += 1e-3 * $sqrt(preamp_noise_uv ** 2 + latch_noise_uv ** 2) * gaussian();
        comp <= difference > 0.0;
    end

endmodule
