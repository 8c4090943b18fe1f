// SAR controller

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       mode,
    output logic       sample,
    output logic       split,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:1] share,
    output logic [9:0] code,
    output logic       done
);

    localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [3:0] WARMUP_CYCLES = 4'd4;
    localparam logic [3:0] PUMP_CYCLES = 4'd10;

    logic [9:0] register;
    logic [3:0] cycle;
    logic [3:0] warmup;
    logic       running;
    logic       split_early;
    logic       merged;

    assign dp = register;
    assign dn = ~register;

    // The mode latch is open only while rst_n is low, so a mode change reaches
    // the search at the next reset and never in the middle of one.
    always_latch begin
        if (!rst_n)
            merged = mode;
    end

    // The split switch lets go of the LSB group half a cycle before the register
    // returns to mid-code. With the join still closed, that return drives the top
    // and LSB plates below ground. split rises on the falling edge that starts the
    // bit 0 decision, so the switch's own delay must keep the join closed until
    // the latch has decided.
    assign split = sample | split_early;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            split_early <= 1'b0;
        else
            split_early <= running && cycle == LAST_CYCLE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            register <= MID_CODE;
            share    <= '0;
            cycle    <= '0;
            warmup   <= '0;
            running  <= 1'b0;
            sample   <= 1'b0;
            code     <= '0;
            done     <= 1'b0;
        end else if (!running) begin
            // Hold the sampler open while the bootstrap capacitor charges
            warmup <= warmup + 4'd1;
            if (warmup == WARMUP_CYCLES + (merged ? PUMP_CYCLES : 4'd0)) begin
                running  <= 1'b1;
                cycle    <= '0;
                sample   <= 1'b1;
                register <= MID_CODE;
                share    <= {9{merged}};
            end else if (warmup >= WARMUP_CYCLES) begin
                // Pump the vcm bus while the samplers track
                // The register stays at mid-code, where every pair is still driven apart and
                // returns VREF to the bus, but bit 9 moves against bits 8 to 1, so each top
                // plate steps by two units rather than by about VREF/2 as with all ones.
                sample   <= 1'b1;
                share    <= {9{warmup[0]}};
            end
        end else begin
            done <= 1'b0;

            case (cycle)
                // Capture bit 0, publish the code and start tracking
                LAST_CYCLE: begin
                    cycle    <= '0;
                    sample   <= 1'b1;
                    code     <= {register[9:1], comp};
                    done     <= 1'b1;
                    register <= MID_CODE;
                    share    <= {9{merged}};
                end

                4'd0: cycle <= 4'd1;

                // Open the sampler for the bit 9 decision
                4'd1: begin
                    cycle  <= 4'd2;
                    sample <= 1'b0;
                end

                // Keep or clear bit k, then try bit k-1 (mode 0) or release pair k (mode 1)
                default: begin
                    cycle <= cycle + 4'd1;
                    register[4'd11 - cycle] <= comp;
                    if (merged)
                        share[4'd11 - cycle] <= 1'b0;
                    else
                        register[4'd10 - cycle] <= 1'b1;
                end
            endcase
        end
    end

endmodule
