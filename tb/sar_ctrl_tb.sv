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
    localparam int CYCLES = 12;
    localparam int TRACK_CYCLES = 2;
    localparam int FIRST_TRACK_EDGE = 5;
    localparam int START_TIMEOUT = 2 * CYCLES + FIRST_TRACK_EDGE;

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
    logic       comp;
    logic       sample;
    logic       split;
    logic       done;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:0] code;
    real        vin = 0.0;

    sar_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .sample(sample),
        .split (split),
        .dp    (dp),
        .dn    (dn),
        .code  (code),
        .done  (done)
    );

    sar_adc_model model (
        .clk   (clk),
        .sample(sample),
        .split (split),
        .dp    (dp),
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
    logic [9:0]  last_code = '0;
    logic        last_comp = 1'b0;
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
        last_code = '0;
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
            logic [9:0] trial;

            since_release++;
            if (since_done >= 0)
                since_done++;
            track_start = sample && !last_sample;
            track_end = !sample && last_sample;

            check(dn === ~dp, $sformatf("dn %h is not the complement of dp %h", dn, dp));
            check(split === sample, $sformatf("split %b differs from sample %b while clk is high", split, sample));

            // warm-up
            if (since_track < 0 && !track_start) begin
                check(!sample && !done && dp === MID_CODE && code === 10'd0,
                      $sformatf("outputs left their reset values in warm-up cycle %0d", since_release));
                check(since_release < FIRST_TRACK_EDGE,
                      $sformatf("no track phase %0d rising edges after release", since_release));
            end

            // track phase
            if (sample) begin
                sample_edges++;
                check(sample_edges <= TRACK_CYCLES, $sformatf("sample high for %0d cycles", sample_edges));
                check(dp === MID_CODE, $sformatf("dp %h away from mid-code while tracking", dp));
            end
            if (track_end) begin
                check(sample_edges == TRACK_CYCLES, $sformatf("sample high for %0d cycles", sample_edges));
                sample_edges = 0;
                held_vin = vin;
            end

            // conversion length
            if (track_start) begin
                if (since_track < 0)
                    check(since_release == FIRST_TRACK_EDGE,
                          $sformatf("first track phase on rising edge %0d after release, expected %0d",
                                    since_release, FIRST_TRACK_EDGE));
                else
                    check(since_track + 1 == CYCLES,
                          $sformatf("conversion of %0d cycles", since_track + 1));
                since_track = 0;
            end else if (since_track >= 0) begin
                since_track++;
            end

            // one trial bit a cycle
            if (since_track == TRACK_CYCLES) begin
                check(dp === MID_CODE, $sformatf("dp %h away from mid-code at the first decision", dp));
            end else if (since_track > TRACK_CYCLES && since_track < CYCLES) begin
                trial = last_dp;
                trial[CYCLES - since_track] = last_comp;
                trial[CYCLES - 1 - since_track] = 1'b1;
                check(dp === trial, $sformatf("dp %h in cycle %0d, expected %h", dp, since_track, trial));
            end

            // split leads the return to mid-code by half a cycle
            if (dp === MID_CODE && last_dp !== MID_CODE) begin
                check(split === 1'b1 && split_rise >= 0.0
                      && last_rise - split_rise > HALF - TIME_TOLERANCE
                      && last_rise - split_rise < HALF + TIME_TOLERANCE,
                      $sformatf("split rose %0.3f ns before the register returned to mid-code, expected %0.3f ns",
                                last_rise - split_rise, HALF));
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

                check(dp === MID_CODE && last_dp !== MID_CODE, "code published without the register returning to mid-code");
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
                seen_code[code] = 1'b1;
            end
            if (track_start)
                conversion_complete = 1'b0;

            last_sample = sample;
            last_done = done;
            last_dp = dp;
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

    initial begin
        int  noise;
        int  compared;
        int  cases;
        int  distinct;
        real fraction;
        real value;

        if (!$value$plusargs("noise=%d", noise))
            noise = 1;
        check(noise == 0, "the model's noise is on, so its codes can't be compared exactly (run with +noise=0)");

        // power-up and first reset
        assert_reset_after(2, HIGH_RESET_FRACTION);
        release_reset();
        next_conversion(0.0);
        report("reset and first track phase");

        // sweep across and past full scale
        // Each call publishes the code of the conversion before it, so the last
        // call only flushes the -1.5 V code.
        compared = codes_compared;
        for (int index = 0; index < SWEEP_POINTS; index++)
            next_conversion(-SWEEP_LIMIT + 2.0 * SWEEP_LIMIT * index / (SWEEP_POINTS - 1));
        for (int index = 1; index <= SCATTER_POINTS; index++) begin
            value = index * GOLDEN;
            next_conversion(SCATTER_LIMIT * (2.0 * (value - $floor(value)) - 1.0));
        end
        next_conversion(OVERRANGE);
        next_conversion(-OVERRANGE);
        next_conversion(0.0);
        check(codes_compared - compared == SWEEP_POINTS + SCATTER_POINTS + 3,
              $sformatf("%0d codes published in the sweep, expected %0d",
                        codes_compared - compared, SWEEP_POINTS + SCATTER_POINTS + 3));
        distinct = 0;
        foreach (seen_code[index])
            distinct += int'(seen_code[index]);
        $display("sweep: %0d distinct codes", distinct);
        report("sweep");

        // reset in each warm-up cycle, in both clock phases
        // Before the first rising edge the reset falls 0.1 of a period after the release.
        cases = 0;
        for (int edges = 0; edges < FIRST_TRACK_EDGE; edges++) begin
            for (int phase = 0; phase < 2; phase++) begin
                cases++;
                fraction = phase == 0 ? HIGH_RESET_FRACTION : LOW_RESET_FRACTION;
                if (edges == 0)
                    fraction += 0.1;
                assert_reset_after(0, 0.9);
                release_reset();
                reset_case($sformatf("after warm-up edge %0d at %0.1f", edges, fraction), edges, fraction,
                           0.9 - 0.15 * cases);
            end
        end
        report("reset in warm-up");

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
        $display("reset: %0d cases", cases);
        report("reset in conversion");

        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
