// Controller reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real QUARTER = 41.667;
    localparam int POWER_UP_CYCLES = 3;
    localparam int RESET_CYCLES = 3;
    localparam int WARMUP_EDGES = 5;
    localparam int PUMP_CYCLES = 10;
    localparam int CYCLES = 12;
    localparam int OUTPUT_BITS = 42;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       comp = 1'bx;
    logic       mode = 1'bx;
    logic       sample;
    logic       split;
    logic       done;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:1] share;
    logic [9:0] code;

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

    wire [OUTPUT_BITS-1:0] outputs = {sample, split, done, share, dp, dn, code};

    function automatic string bit_name(int index);
        if (index == 41) return "sample";
        if (index == 40) return "split";
        if (index == 39) return "done";
        if (index >= 30) return $sformatf("share[%0d]", index - 29);
        if (index >= 20) return $sformatf("dp[%0d]", index - 20);
        if (index >= 10) return $sformatf("dn[%0d]", index - 10);
        return $sformatf("code[%0d]", index);
    endfunction

    int  checks = 0;
    bit  unknown[2][OUTPUT_BITS];
    int  run_mode = 0;

    // Record every output bit that is x or z, once in each mode
    task automatic check_outputs(string when);
        checks++;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[run_mode][index]) begin
                unknown[run_mode][index] = 1'b1;
                $display("unknown: %s is %b %s in mode %0d, at %0.3f ns", bit_name(index), outputs[index], when,
                         run_mode, $realtime);
            end
        end
    endtask

    // clock
    // It starts unknown for a quarter period and then runs.
    initial begin
        #QUARTER;
        clk = 1'b0;
        forever begin
            #(2 * QUARTER);
            clk = ~clk;
        end
    end

    // Reset into one mode, with comp unknown, floating or toggling, then run
    task automatic reset_into(int switching);
        int  count;
        int  checked_cycles;
        int  state;
        bit  deciding;

        // assert reset between edges, with the mode pin still unknown at first
        @(posedge clk);
        #(1.2 * QUARTER);
        rst_n = 1'b0;
        run_mode = switching;
        #1;
        check_outputs("just after reset was asserted");
        for (int quarter = 0; quarter < 4 * RESET_CYCLES; quarter++) begin
            case (quarter % 4)
                0: comp = 1'bx;
                1: comp = 1'bz;
                2: comp = 1'b1;
                default: comp = 1'b0;
            endcase
            if (quarter == 1)
                mode = switching[0];
            #QUARTER;
            if (quarter >= 1)
                check_outputs("while reset is held");
        end

        // release between edges
        // comp stays unknown until the first decision, because the controller
        // must not read it in the warm-up, the pump cycles or while tracking.
        checked_cycles = WARMUP_EDGES + (switching ? PUMP_CYCLES : 0) + 2 * CYCLES;
        $display("reset: released into mode %0d, checking %0d cycles", switching, checked_cycles);
        comp = 1'bx;
        rst_n = 1'b1;
        #1;
        check_outputs("just after release");
        state = 1;
        deciding = 1'b0;
        for (count = 0; count < checked_cycles; count++) begin
            @(posedge clk);
            #QUARTER;
            check_outputs($sformatf("after rising edge %0d", count + 1));
            if (sample === 1'b0 && count >= WARMUP_EDGES)
                deciding = 1'b1;
            @(negedge clk);
            if (deciding) begin
                state = (state * 1103515245 + 12345) & 32'h7fff_ffff;
                comp = state[16];
            end
            #QUARTER;
            check_outputs($sformatf("after falling edge %0d", count + 1));
        end
    endtask

    initial begin
        int count;

        // power-up with reset, mode and comp unknown
        $display("power-up: reset, mode and comp unknown for %0d cycles", POWER_UP_CYCLES);
        repeat (POWER_UP_CYCLES) @(posedge clk);

        // both switching modes
        reset_into(0);
        reset_into(1);

        count = 0;
        foreach (unknown[mode_index, index])
            count += int'(unknown[mode_index][index]);
        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
