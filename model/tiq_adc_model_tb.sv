// ---------------------------------------------------------------------------
// tiq_adc_model_tb.sv  Calibration, DC sweeps and sines on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tiq_adc_model_tb;

    localparam real PERIOD     = 10.0;
    localparam int  UNITS      = 31;
    localparam int  SAMPLES    = 1024;
    localparam real RAMP_LOW   = 0.20;
    localparam real RAMP_HIGH  = 0.90;
    localparam real RAMP_STEP  = 2.0e-4;
    localparam real SPAN_LOW   = 0.39;
    localparam real SPAN_HIGH  = 0.71;
    localparam real BACKOFF_DB = 1.0;
    localparam real PI         = 3.14159265358979;

    real        vin  = 0.55;
    real        vref = 0.55;
    logic       clk  = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] d;
    logic [5:0] trim;
    logic       cal, cal_done, cal_err;

    tiq_adc_model dut (
        .vin      (vin),
        .vref     (vref),
        .clk      (clk),
        .rst_n    (rst_n),
        .d        (d),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Sine source
    // -----------------------------------------------------------------------
    bit  sine_on = 1'b0;
    real centre, amplitude, frequency, phase;

    always #(0.1) if (sine_on) vin = centre + amplitude * $sin(2.0 * PI * frequency * $realtime + phase);

    // -----------------------------------------------------------------------
    // DC sweep
    // -----------------------------------------------------------------------
    // A ramp of 0.2 mV a sample with the noise off. Each transition is taken
    // halfway between the held values of the last sample below it and the
    // first above it, which is where the transistor sweep looks too.
    real levels [1:UNITS];

    task automatic sweep();
        real previous, held_now;
        bit  found [1:UNITS];

        dut.noise_on = 1'b0;
        for (int k = 1; k <= UNITS; k++) begin
            found[k]  = 1'b0;
            levels[k] = 0.0;
        end
        vin = RAMP_LOW;
        repeat (80) @(posedge clk);
        previous = dut.held;
        while (vin < RAMP_HIGH) begin
            @(posedge clk);
            #(0.01);
            held_now = dut.held;
            for (int k = 1; k <= UNITS; k++)
                if (!found[k] && dut.decision[k]) begin
                    found[k]  = 1'b1;
                    levels[k] = 0.5 * (previous + held_now);
                end
            previous = held_now;
            vin = vin + RAMP_STEP;
        end
        for (int k = 1; k <= UNITS; k++)
            if (!found[k]) $display("error: unit %0d never switched in the sweep", k);
        dut.noise_on = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Sine record
    // -----------------------------------------------------------------------
    task automatic record(input string name, input real low, input real high, input int cycles);
        centre    = 0.5 * (low + high);
        amplitude = 0.5 * (high - low);
        frequency = real'(cycles) / (SAMPLES * PERIOD);
        phase     = 0.3;
        sine_on   = 1'b1;
        repeat (64) @(posedge clk);
        for (int i = 0; i < SAMPLES; i++) begin
            @(posedge clk);
            #(0.01);
            $display("%s_code %0d %0d", name, i, d);
        end
        sine_on = 1'b0;
        vin     = 0.55;
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    initial begin
        int  forced, cycles, clocks;
        real lsb, full_scale;

        if (!$value$plusargs("trim=%d", forced)) $fatal(1, "model: give the transistors' code as +trim=N");
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 511;
        if (dut.loaded == 0) $fatal(1, "model: no parameters loaded (+params=FILE)");

        // Reset and calibration
        repeat (10) @(posedge clk);
        #(1.0) rst_n = 1'b1;
        clocks = 0;
        while (!cal_done && clocks < 200) begin
            @(posedge clk);
            clocks++;
        end
        if (!cal_done) $fatal(1, "model: calibration did not end within 200 clocks");
        $display("model_found_code = %0d", trim);
        $display("model_cal_clocks = %0d", clocks);
        $display("model_cal_err = %0d", cal_err);

        // Transitions at the transistors' code
        force dut.trim = 6'(forced);
        sweep();
        for (int k = 1; k <= UNITS; k++) $display("forced_transition %0d %.7f", k, levels[k]);
        release dut.trim;

        // Transitions at the model's own code
        repeat (40) @(posedge clk);
        sweep();
        for (int k = 1; k <= UNITS; k++) $display("own_transition %0d %.7f", k, levels[k]);

        // Sine at -1 dBFS of the endpoint range, then over the specified span
        lsb        = (levels[UNITS] - levels[1]) / (UNITS - 1);
        full_scale = (UNITS + 1) * lsb * $pow(10.0, -BACKOFF_DB / 20.0);
        $display("sine_cycles = %0d", cycles);
        $display("sine_centre_v = %.6f", 0.5 * (levels[1] + levels[UNITS]));
        $display("sine_peak_to_peak_v = %.6f", full_scale);
        record("sine", 0.5 * (levels[1] + levels[UNITS]) - 0.5 * full_scale,
               0.5 * (levels[1] + levels[UNITS]) + 0.5 * full_scale, cycles);
        record("span", SPAN_LOW, SPAN_HIGH, cycles);
        $display("model_done = 1");
        $finish;
    end

endmodule
