// Converter model run

`timescale 1ns / 1ps

module model_run;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam real FRAME = 12.0 * PERIOD;
    localparam real FIRST_CYCLE = 6.5 * PERIOD;
    localparam int PUMP_CYCLES = 10;
    localparam real PI = 3.14159265358979;
    localparam int MAX_INPUTS = 4096;

    logic       clk;
    logic       rst_n;
    logic       switching;
    logic       comp;
    logic       sample;
    logic       split;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:1] share;
    logic [9:0] code;
    logic       done;
    real        vin;

    sar_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .mode  (switching),
        .sample(sample),
        .split (split),
        .dp    (dp),
        .dn    (dn),
        .share (share),
        .code  (code),
        .done  (done)
    );

    sar_adc_model converter (
        .clk   (clk),
        .sample(sample),
        .split (split),
        .dp    (dp),
        .share (share),
        .vin   (vin),
        .comp  (comp)
    );

    string mode;
    string out_path;
    int    count;
    real   start_v, stop_v, amplitude, cycles, phase, step_ns;
    real   first_cycle;
    real   inputs [MAX_INPUTS];
    int    out_file;
    int    written;
    int    mismatches;

    // Read the stimulus
    initial begin
        string input_path;
        int file, status;
        int switch_value;
        real value;
        mode = "dc";
        out_path = "codes.txt";
        count = 0;
        start_v = -1.2;
        stop_v = 1.2;
        amplitude = 1.2 * 10.0 ** (-0.05);
        cycles = 31.0;
        phase = 0.0;
        step_ns = 1.0;
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("out=%s", out_path));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("start=%f", start_v));
        void'($value$plusargs("stop=%f", stop_v));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%f", cycles));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("step=%f", step_ns));

        // Read the switching mode, and add the pump cycles of mode 1 to the warm-up
        switching = 1'b0;
        first_cycle = FIRST_CYCLE;
        if ($value$plusargs("switching=%d", switch_value)) begin
            if (switch_value != 0 && switch_value != 1) begin
                $display("model_run: error: switching mode %0d, expected 0 or 1", switch_value);
                $fatal(1);
            end
            switching = switch_value[0];
        end
        if (switching)
            first_cycle = FIRST_CYCLE + PUMP_CYCLES * PERIOD;

        if (mode == "dc") begin
            if (!$value$plusargs("inputs=%s", input_path)) begin
                $display("model_run: error: +mode=dc needs +inputs=FILE");
                $fatal(1);
            end
            file = $fopen(input_path, "r");
            if (file == 0) begin
                $display("model_run: error: cannot open %s", input_path);
                $fatal(1);
            end
            count = 0;
            while (count < MAX_INPUTS && $fscanf(file, "%f", value) == 1) begin
                inputs[count] = value;
                count++;
            end
            $fclose(file);
        end else if (mode != "ramp" && mode != "sine") begin
            $display("model_run: error: unknown mode %s", mode);
            $fatal(1);
        end
        if (count <= 0) begin
            $display("model_run: error: no conversions asked for");
            $fatal(1);
        end
        $display("model_run: %s, %0d conversions, switching mode %0d", mode, count, switching);

        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("model_run: error: cannot write %s", out_path);
            $fatal(1);
        end
    end

    // Input against time
    // DC inputs change 30 ns after the falling edge of cycle 11, as in the conversion deck.
    function automatic real input_at(real now);
        int index;
        if (mode == "sine")
            return amplitude * $sin(2.0 * PI * cycles / (count * FRAME) * now + phase);
        if (mode == "ramp")
            return start_v + (stop_v - start_v) * (now - first_cycle) / (count * FRAME);
        index = 0;
        while (index + 1 < count && now >= first_cycle + (index + 1) * FRAME - 0.5 * PERIOD + 30.0)
            index++;
        return inputs[index];
    endfunction

    initial begin
        vin = 0.0;
        forever begin
            vin = input_at($realtime);
            #(step_ns);
        end
    end

    // Clock and reset as in the converter deck
    // Each edge is timed from zero, because a delay of half a period rounds to the
    // picosecond and the error would pile up over a long record.
    initial begin
        longint edges;
        clk = 1'b0;
        rst_n = 1'b0;
        edges = 1;
        forever begin
            #(edges * 0.5 * PERIOD - $realtime);
            clk = ~clk;
            edges++;
        end
    end

    initial begin
        #(2.25 * PERIOD);
        rst_n = 1'b1;
    end

    // Write each code and check it against the model's own binary search
    logic [9:0] expected;
    initial begin
        written = 0;
        mismatches = 0;
    end

    always @(negedge sample) begin
        #1;
        expected = converter.expected_code();
    end

    always @(posedge clk) begin
        if (done) begin
            $fwrite(out_file, "%0d\n", code);
            written++;
            if (code != expected) mismatches++;
            if (written == count) begin
                $fclose(out_file);
                $display("model_run: wrote %0d codes to %s, %0d differ from the noiseless search",
                         written, out_path, mismatches);
                $display("model_run: vcm bus at %0.4f V", converter.bus);
                $finish;
            end
        end
    end

endmodule
