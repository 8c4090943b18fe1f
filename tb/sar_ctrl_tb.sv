// SAR controller testbench

`timescale 1ns / 1ps

module sar_ctrl_tb;

    // clock and observation points
    // The bench reads the outputs a quarter period after each clock edge and moves
    // reset only at 0.3, 0.4, 0.8 and 0.9 of a period, so no read or reset edge
    // ever shares a time step with a clock edge.
    localparam real QUARTER = 41.667;
    localparam real HALF = 2 * QUARTER;
    localparam real PERIOD = 4 * QUARTER;
    localparam real TIME_TOLERANCE = 0.002;

    localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
    localparam logic [9:1] ALL_SHARED = 9'h1ff;
    localparam int CYCLES = 12;
    localparam int TRACK_CYCLES = 2;
    localparam int FIRST_TRACK_EDGE = 5;
    localparam int PUMPS = 5;
    localparam int PUMP_CYCLES = 2 * PUMPS;
    localparam int START_TIMEOUT = 2 * CYCLES + FIRST_TRACK_EDGE + PUMP_CYCLES;

    // stimulus
    localparam int SWEEP_POINTS = 2049;
    localparam real SWEEP_LIMIT = 1.5;
    localparam int SCATTER_POINTS = 256;
    localparam real SCATTER_LIMIT = 1.6;
    localparam real GOLDEN = 0.6180339887498949;
    localparam real OVERRANGE = 1.5;
    localparam real HIGH_RESET_FRACTION = 0.3;
    localparam real LOW_RESET_FRACTION = 0.8;
    localparam real RELEASE_FRACTION = 0.3;
    localparam int RESET_HOLD_EDGES = 2;
    localparam int REPORTED_FAILURES = 30;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b0;
    logic       comp;
    logic       sample;
    logic       split;
    logic       done;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:1] share;
    logic [9:0] code;
    real        vin = 0.0;

    sar_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .mode  (mode),
        .sample(sample),
        .split (split),
        .dp    (dp),
        .dn    (dn),
        .share (share),
        .code  (code),
        .done  (done)
    );

    sar_adc_model model (
        .clk   (clk),
        .sample(sample),
        .split (split),
        .dp    (dp),
        .share (share),
        .vin   (vin),
        .comp  (comp)
    );

    int checks = 0;
    int failures = 0;

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    // clock with read points between the edges
    event high_read;
    event low_read;
    event high_checked;
    realtime last_rise = 0.0;

    initial forever begin
        #QUARTER;
        last_rise = $realtime;
        clk = 1'b1;
        #QUARTER;
        -> high_read;
        #QUARTER;
        clk = 1'b0;
        #QUARTER;
        -> low_read;
    end

    // outputs while reset is asserted
    bit armed = 1'b0;

    function automatic void check_reset_state(string when);
        check(sample === 1'b0, $sformatf("sample %b %s", sample, when));
        check(split === 1'b0, $sformatf("split %b %s", split, when));
        check(dp === MID_CODE, $sformatf("dp %h %s", dp, when));
        check(dn === ~MID_CODE, $sformatf("dn %h %s", dn, when));
        check(share === 9'h000, $sformatf("share %h %s", share, when));
        check(code === 10'd0, $sformatf("code %0d %s", code, when));
        check(done === 1'b0, $sformatf("done %b %s", done, when));
    endfunction

    // conversion bookkeeping
    // since_release and since_track count rising edges after reset release and
    // after the last rise of sample. since_track stays at -1 until the first track phase.
    int          since_release = 0;
    int          since_track = -1;
    int          since_done = -1;
    int          sample_edges = 0;
    bit          conversion_complete = 1'b0;
    logic [9:0]  expected = '0;
    real         held_vin = 0.0;
    logic        last_sample = 1'b0;
    logic        last_done = 1'b0;
    logic [9:0]  last_dp = MID_CODE;
    logic [9:1]  last_share = '0;
    logic [9:0]  last_code = '0;
    logic        last_comp = 1'b0;
    logic        merged = 1'b0;
    int          first_track_edge = FIRST_TRACK_EDGE;
    int          pumps_seen = 0;
    int          mode_codes[2] = '{0, 0};
    realtime     split_rise = -1.0;
    int          codes_compared = 0;
    bit          seen_code[1024];

    always @(posedge split) split_rise = $realtime;

    function automatic void clear_bookkeeping();
        since_release = 0;
        since_track = -1;
        since_done = -1;
        sample_edges = 0;
        conversion_complete = 1'b0;
        last_sample = 1'b0;
        last_done = 1'b0;
        last_dp = MID_CODE;
        last_share = '0;
        last_code = '0;
        pumps_seen = 0;
    endfunction

    // The mode that the controller must have latched is the one at the release.
    always @(posedge rst_n) begin
        merged = mode;
        first_track_edge = FIRST_TRACK_EDGE + (mode ? PUMP_CYCLES : 0);
    end

    function automatic logic [9:1] tracking_share();
        return merged ? ALL_SHARED : 9'h000;
    endfunction

    always @(negedge rst_n) begin
        armed = 1'b1;
        clear_bookkeeping();
        #(TIME_TOLERANCE / 2);
        check_reset_state("just after reset was asserted");
    end

    // checks after each rising edge
    always @(high_read) begin
        if (!armed) begin
            // power-up before the first reset
        end else if (!rst_n) begin
            check_reset_state("while reset is held");
        end else begin
            bit         track_start;
            bit         track_end;
            bit         pumping;
            int         pump_cycle;
            logic [9:0] trial;
            logic [9:1] released;

            since_release++;
            if (since_done >= 0)
                since_done++;
            pumping = merged && since_track < 0 && since_release >= FIRST_TRACK_EDGE
                      && since_release < first_track_edge;
            track_start = (sample && !last_sample && !pumping)
                          || (merged && since_track < 0 && since_release == first_track_edge);
            track_end = !sample && last_sample;

            check(dn === ~dp, $sformatf("dn %h is not the complement of dp %h", dn, dp));
            check(split === sample, $sformatf("split %b differs from sample %b while clk is high", split, sample));
            if (merged)
                check(dp[0] === 1'b0, $sformatf("dp[0] %b in mode 1", dp[0]));
            else
                check(share === 9'h000, $sformatf("share %h in mode 0", share));

            // hold cycles of the warm-up
            if (since_track < 0 && !track_start && !pumping) begin
                check(!sample && !done && dp === MID_CODE && share === 9'h000 && code === 10'd0,
                      $sformatf("outputs left their reset values in warm-up cycle %0d", since_release));
                check(since_release < FIRST_TRACK_EDGE,
                      $sformatf("no track phase %0d rising edges after release", since_release));
            end

            // pump cycles of mode 1
            if (pumping) begin
                pump_cycle = since_release - FIRST_TRACK_EDGE;
                if (pump_cycle % 2 == 0) begin
                    pumps_seen++;
                    check(dp === MID_CODE && share === 9'h000,
                          $sformatf("pump %0d drives dp %h, share %h", pumps_seen, dp, share));
                end else begin
                    check(dp === MID_CODE && share === ALL_SHARED,
                          $sformatf("pump %0d shares with dp %h, share %h", pumps_seen, dp, share));
                end
                check(sample === 1'b1 && !done && code === 10'd0,
                      $sformatf("sample %b, done %b, code %0d in pump cycle %0d", sample, done, code, pump_cycle));
            end

            // track phase
            if (sample && !pumping) begin
                sample_edges++;
                check(sample_edges <= TRACK_CYCLES, $sformatf("sample high for %0d cycles", sample_edges));
                check(dp === MID_CODE, $sformatf("dp %h away from mid-code while tracking", dp));
                check(share === tracking_share(), $sformatf("share %h while tracking", share));
            end
            if (track_end) begin
                check(sample_edges == TRACK_CYCLES, $sformatf("sample high for %0d cycles", sample_edges));
                sample_edges = 0;
                held_vin = vin;
            end

            // conversion length
            if (track_start) begin
                if (since_track < 0) begin
                    check(since_release == first_track_edge,
                          $sformatf("first track phase on rising edge %0d after release, expected %0d",
                                    since_release, first_track_edge));
                    check(pumps_seen == (merged ? PUMPS : 0),
                          $sformatf("%0d pumps before the first track phase in mode %b", pumps_seen, merged));
                end else begin
                    check(since_track + 1 == CYCLES,
                          $sformatf("conversion of %0d cycles", since_track + 1));

                    // split leads the return to tracking by half a cycle
                    check(split === 1'b1 && split_rise >= 0.0
                          && last_rise - split_rise > HALF - TIME_TOLERANCE
                          && last_rise - split_rise < HALF + TIME_TOLERANCE,
                          $sformatf("split rose %0.3f ns before the register returned to mid-code, expected %0.3f ns",
                                    last_rise - split_rise, HALF));
                end
                since_track = 0;
            end else if (since_track >= 0) begin
                since_track++;
            end

            // one decision a cycle
            // Mode 0 keeps or clears bit k and tries bit k-1. Mode 1 sets bit k to the
            // decision on the same edge as share[k] falls, and tries nothing.
            if (since_track == TRACK_CYCLES) begin
                check(dp === MID_CODE, $sformatf("dp %h away from mid-code at the first decision", dp));
                check(share === tracking_share(), $sformatf("share %h at the first decision", share));
            end else if (since_track > TRACK_CYCLES && since_track < CYCLES) begin
                trial = last_dp;
                trial[CYCLES - since_track] = last_comp;
                released = last_share;
                if (merged)
                    released[CYCLES - since_track] = 1'b0;
                else
                    trial[CYCLES - 1 - since_track] = 1'b1;
                check(dp === trial, $sformatf("dp %h in cycle %0d, expected %h", dp, since_track, trial));
                check(share === released,
                      $sformatf("share %h in cycle %0d, expected %h", share, since_track, released));
            end

            // done and code
            check(done === (track_start && conversion_complete),
                  $sformatf("done %b at cycle %0d of the conversion", done, since_track));
            check(!(done && last_done), "done high for more than one cycle");
            if (!done)
                check(code === last_code, $sformatf("code moved from %0d to %0d without done", last_code, code));

            if (done) begin
                if (since_done >= 0)
                    check(since_done == CYCLES, $sformatf("%0d cycles from one done to the next", since_done));
                since_done = 0;

                check(dp === MID_CODE && share === tracking_share() && last_share === 9'h000
                      && (merged || last_dp !== MID_CODE),
                      "code published without the register returning to mid-code");
                check(code === {last_dp[9:1], last_comp},
                      $sformatf("code %0d, but the register held %0d with bit 0 decided %b",
                                code, last_dp, last_comp));
                check(code === expected,
                      $sformatf("code %0d for %0.6f V, the model expects %0d", code, held_vin, expected));
                if (held_vin >= OVERRANGE)
                    check(code === 10'd1023, $sformatf("code %0d for %0.3f V, past full scale", code, held_vin));
                if (held_vin <= -OVERRANGE)
                    check(code === 10'd0, $sformatf("code %0d for %0.3f V, past full scale", code, held_vin));
                codes_compared++;
                mode_codes[merged]++;
                seen_code[code] = 1'b1;
            end
            if (track_start)
                conversion_complete = 1'b0;

            last_sample = sample;
            last_done = done;
            last_dp = dp;
            last_share = share;
            last_code = code;
        end
        -> high_checked;
    end

    // checks after each falling edge
    always @(low_read) begin
        if (!armed) begin
            // power-up before the first reset
        end else if (!rst_n || since_release == 0) begin
            check_reset_state(rst_n ? "after release, before the first rising edge" : "while reset is held");
        end else begin
            check(dn === ~dp, $sformatf("dn %h is not the complement of dp %h", dn, dp));
            check(dp === last_dp && share === last_share,
                  $sformatf("dp %h and share %h moved while clk is low", dp, share));
            check(split === (sample || since_track == CYCLES - 1),
                  $sformatf("split %b with sample %b in cycle %0d while clk is low", split, sample, since_track));
            last_comp = comp;

            // The model's code holds from the end of tracking until sample rises, so
            // it is read in the last cycle, half a cycle before the controller publishes.
            if (since_track == CYCLES - 1) begin
                expected = model.expected_code();
                conversion_complete = 1'b1;
            end
        end
    end

    // stimulus
    task automatic after_rise(int edges, real fraction);
        real delay;

        repeat (edges) @(posedge clk);
        delay = last_rise + fraction * PERIOD - $realtime;
        check(delay > 0.0, $sformatf("stimulus asked for %0.1f of a period, already past", fraction));
        if (delay > 0.0)
            #delay;
    endtask

    task automatic assert_reset_after(int edges, real fraction);
        after_rise(edges, fraction);
        rst_n = 1'b0;
    endtask

    task automatic release_reset();
        after_rise(RESET_HOLD_EDGES, RELEASE_FRACTION);
        rst_n = 1'b1;
    endtask

    // Wait for the next track phase, then apply the input for that conversion
    task automatic next_conversion(real value);
        int waited = 0;
        do begin
            @(high_checked);
            waited++;
        end while (!(rst_n && since_track == 0) && waited < START_TIMEOUT);
        check(rst_n && since_track == 0, $sformatf("no track phase within %0d cycles", START_TIMEOUT));
        vin = value;
    endtask

    task automatic report(string phase);
        $display("%s: %0d codes compared, %0d checks, %0d failures", phase, codes_compared, checks, failures);
    endtask

    // Reset the converter asynchronously at a chosen point, then expect the next
    // conversion to start after the warm-up and publish the right code
    task automatic reset_case(string where, int edges, real fraction, real value);
        int compared;

        assert_reset_after(edges, fraction);
        release_reset();
        compared = codes_compared;
        next_conversion(value);
        next_conversion(-value);
        check(codes_compared == compared + 1,
              $sformatf("reset %s: %0d codes after release, expected 1", where, codes_compared - compared));
    endtask

    function automatic real scatter(int index);
        real value;
        value = index * GOLDEN;
        return SCATTER_LIMIT * (2.0 * (value - $floor(value)) - 1.0);
    endfunction

    // Every check of one switching mode: reset, sweep, and reset at every cycle
    task automatic run_mode(bit switching);
        int  compared;
        int  cases;
        int  distinct;
        real fraction;
        string name;

        name = $sformatf("mode %0d", switching);

        // reset into the mode
        assert_reset_after(2, HIGH_RESET_FRACTION);
        mode = switching;
        release_reset();
        next_conversion(0.0);
        report($sformatf("%s: reset and first track phase", name));

        // sweep across and past full scale
        // Each call publishes the code of the conversion before it, so the last
        // call only flushes the -1.5 V code.
        compared = codes_compared;
        foreach (seen_code[index])
            seen_code[index] = 1'b0;
        for (int index = 0; index < SWEEP_POINTS; index++)
            next_conversion(-SWEEP_LIMIT + 2.0 * SWEEP_LIMIT * index / (SWEEP_POINTS - 1));
        for (int index = 1; index <= SCATTER_POINTS; index++)
            next_conversion(scatter(index));
        next_conversion(OVERRANGE);
        next_conversion(-OVERRANGE);
        next_conversion(0.0);
        check(codes_compared - compared == SWEEP_POINTS + SCATTER_POINTS + 3,
              $sformatf("%0d codes published in the sweep, expected %0d",
                        codes_compared - compared, SWEEP_POINTS + SCATTER_POINTS + 3));
        distinct = 0;
        foreach (seen_code[index])
            distinct += int'(seen_code[index]);
        $display("%s: sweep: %0d distinct codes", name, distinct);
        report($sformatf("%s: sweep", name));

        // reset in each warm-up cycle, in both clock phases
        // Before the first rising edge the reset falls 0.1 of a period after the release.
        cases = 0;
        for (int edges = 0; edges < first_track_edge; edges++) begin
            for (int phase = 0; phase < 2; phase++) begin
                cases++;
                fraction = phase == 0 ? HIGH_RESET_FRACTION : LOW_RESET_FRACTION;
                if (edges == 0)
                    fraction += 0.1;
                assert_reset_after(0, 0.9);
                release_reset();
                reset_case($sformatf("after warm-up edge %0d at %0.1f", edges, fraction), edges, fraction,
                           scatter(cases));
            end
        end
        report($sformatf("%s: reset in warm-up", name));

        // reset in each cycle of a conversion, in both clock phases
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            for (int phase = 0; phase < 2; phase++) begin
                cases++;
                fraction = phase == 0 ? HIGH_RESET_FRACTION : LOW_RESET_FRACTION;
                next_conversion(1.25 - 0.11 * cycle);
                next_conversion(-0.37 + 0.05 * cycle);
                reset_case($sformatf("in cycle %0d at %0.1f", cycle, fraction), cycle, fraction,
                           1.1 - 0.09 * cycle - 0.03 * phase);
            end
        end
        $display("%s: reset: %0d cases", name, cases);
        report($sformatf("%s: reset in conversion", name));
    endtask

    // Change mode several times while reset is held, and release into the last one
    task automatic change_in_reset(bit final_mode);
        int compared;

        assert_reset_after(3, HIGH_RESET_FRACTION);
        for (int step = 0; step < 4; step++) begin
            #(QUARTER);
            mode = step[0] ^ final_mode ^ 1'b1;
        end
        check(mode === final_mode, "mode sequence in reset");
        release_reset();
        compared = mode_codes[final_mode];
        next_conversion(0.41);
        next_conversion(-0.83);
        next_conversion(0.0);
        check(mode_codes[final_mode] == compared + 2,
              $sformatf("%0d codes in mode %0d after a release into it, expected 2",
                        mode_codes[final_mode] - compared, final_mode));
    endtask

    // Move the mode pin in the middle of conversions, which must change nothing
    task automatic change_while_running();
        int  compared;
        bit  running_mode;

        running_mode = merged;
        compared = mode_codes[running_mode];
        for (int index = 0; index < 2 * CYCLES; index++) begin
            next_conversion(scatter(300 + index));
            after_rise(1 + index % (CYCLES - 1), index % 2 == 0 ? HIGH_RESET_FRACTION : LOW_RESET_FRACTION);
            mode = ~mode;
        end
        next_conversion(0.0);
        check(merged == running_mode && mode_codes[running_mode] == compared + 2 * CYCLES + 1,
              $sformatf("%0d codes in mode %0d while the pin moved, expected %0d",
                        mode_codes[running_mode] - compared, running_mode, 2 * CYCLES + 1));
    endtask

    initial begin
        int noise;

        if (!$value$plusargs("noise=%d", noise))
            noise = 1;
        check(noise == 0, "the model's noise is on, so its codes can't be compared exactly (run with +noise=0)");

        // both switching modes
        run_mode(1'b0);
        run_mode(1'b1);

        // mode changes in reset and while running
        change_in_reset(1'b0);
        change_while_running();
        change_in_reset(1'b1);
        change_while_running();
        report("mode changes");
        $display("codes: %0d in mode 0, %0d in mode 1", mode_codes[0], mode_codes[1]);

        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
