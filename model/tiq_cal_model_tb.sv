// ---------------------------------------------------------------------------
// tiq_cal_model_tb.sv  Self-checking trim search bench on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tiq_cal_model_tb;

    localparam real PERIOD      = 10.0;
    localparam int  DONE_CLOCKS = 148;
    localparam int  MAX_CLOCKS  = 160;
    localparam int  HOLD_CLOCKS = 40;
    localparam int  UNITS       = 31;
    localparam int  CODES       = 64;
    localparam int  LOADS       = 3;
    localparam int  GRID        = 301;
    localparam int  OVERDRIVES  = 5;
    localparam real REFERENCE   = 0.55;
    localparam real SLOPE       = 0.4;
    localparam real LSB         = 0.01;

    real        vin   = 0.55;
    real        vref  = 0.55;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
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
    // Model parameters
    // -----------------------------------------------------------------------
    // Unit 16 sits at 0.55 V when the rail equals rail_reference, so a case
    // chooses its code through rail_reference alone.
    real overdrives [OVERDRIVES] = '{1.0e-3, 2.5e-3, 5.0e-3, 10.0e-3, 20.0e-3};

    initial begin
        dut.loaded         = 1;
        dut.noise_on       = 1'b0;
        dut.rail_reference = between_rails(40);
        for (int k = 1; k <= UNITS; k++) begin
            dut.threshold[k] = REFERENCE + LSB * (k - 16);
            dut.slope[k]     = SLOPE;
        end
        dut.tau_low       = 0.3;
        dut.tau_high      = 0.3;
        dut.pedestal_low  = 0.0;
        dut.pedestal_high = 0.0;
        for (int i = 0; i < OVERDRIVES; i++) begin
            dut.overdrive[i]  = overdrives[i];
            dut.delay_rise[i] = 0.1;
            dut.delay_fall[i] = 0.1;
        end
        for (int i = 0; i < LOADS; i++) dut.load[i] = 1.0e-3 * i;
        for (int code = 0; code < CODES; code++)
            for (int i = 0; i < LOADS; i++) dut.rail_error[code][i] = 0.0;
        dut.rail_tau   = 1.0e-3;
        dut.grid_start = 0.2;
        dut.grid_step  = 0.0025;
        dut.rail_low   = 1.3;
        dut.rail_high  = 1.7;
        for (int i = 0; i < GRID; i++) begin
            dut.current_low[i]  = 0.0;
            dut.current_high[i] = 0.0;
        end
        dut.noise_common = 0.0;
        dut.noise_unit   = 0.0;
    end

    // Rail at a code, the model's own expression
    function automatic real rail(int code);
        return REFERENCE / (real'(327 + 63 - code) / 957);
    endfunction

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    int failures = 0;

    task automatic check(input string name, input bit ok);
        if (!ok) begin
            failures++;
            $display("fail: %s (trim %0d cal %b cal_done %b cal_err %b at %0.1f ns)",
                     name, trim, cal, cal_done, cal_err, $realtime);
        end
    endtask

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    // The search outputs are watched from the first clock edge after the
    // first reset assertion, d from the second rising edge of the run.
    bit watch_search = 1'b0;
    int rising_edges = 0;
    int unknown_trim, unknown_cal, unknown_cal_done, unknown_cal_err, unknown_d;

    always @(posedge clk) rising_edges++;

    always @(clk) if (watch_search) begin
        if ($isunknown(trim))     unknown_trim     = 1;
        if ($isunknown(cal))      unknown_cal      = 1;
        if ($isunknown(cal_done)) unknown_cal_done = 1;
        if ($isunknown(cal_err))  unknown_cal_err  = 1;
    end

    always @(clk) if (rising_edges >= 2 && $isunknown(d)) unknown_d = 1;

    // -----------------------------------------------------------------------
    // Reset and search
    // -----------------------------------------------------------------------
    int clocks = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) clocks <= 0;
        else        clocks <= clocks + 1;

    // Reset for three clocks, then release 3 ns after a rising edge
    task automatic pulse_reset(input string name, input real vstar);
        @(negedge clk);
        rst_n = 1'b0;
        dut.rail_reference = vstar;
        repeat (3) begin
            @(posedge clk);
            #1;
            check({name, ": trim 32 in reset"},       trim === 6'd32);
            check({name, ": cal high in reset"},      cal === 1'b1);
            check({name, ": cal_done low in reset"},  cal_done === 1'b0);
        end
        @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    // Search to its end from a release, then the result held
    task automatic finish_search(input string name, input int expected);
        int done_at;
        bit err;

        done_at = 0;
        err     = (expected == 0) || (expected == 63);
        while (clocks < MAX_CLOCKS + HOLD_CLOCKS) begin
            @(posedge clk);
            #1;
            if (done_at == 0 && cal_done === 1'b1) done_at = clocks;
            if (done_at == 0) check({name, ": cal high before cal_done"}, cal === 1'b1);
            else              check({name, ": cal low after cal_done"},   cal === 1'b0 && cal_done === 1'b1);
        end

        check($sformatf("%s: cal_done at clock %0d, limit %0d", name, done_at, MAX_CLOCKS),
              done_at > 0 && done_at <= MAX_CLOCKS);
        check($sformatf("%s: cal_done at clock %0d, design %0d", name, done_at, DONE_CLOCKS),
              done_at == DONE_CLOCKS);
        check($sformatf("%s: trim %0d, expected %0d", name, trim, expected), trim === 6'(expected));
        check($sformatf("%s: cal_err %b for code %0d", name, cal_err, expected), cal_err === err);
        $display("%s: trim %0d, cal_done at clock %0d, cal_err %b", name, trim, done_at, cal_err);
    endtask

    task automatic run_case(input string name, input real vstar, input int expected);
        pulse_reset(name, vstar);
        finish_search(name, expected);
    endtask

    // Reference midway between the rails of code and code + 1
    function automatic real between_rails(int code);
        return 0.5 * (rail(code) + rail(code + 1));
    endfunction

    // -----------------------------------------------------------------------
    // Tie at unit 16
    // -----------------------------------------------------------------------
    // With vref exactly at T_16 the held value still ends 2^-53 V below it,
    // because each 100 ps track step closes only 28 % of the gap and the last
    // unit in the last place rounds away. Unit 16 therefore reads low and the
    // search ends one code below. The gap is checked so that a change in the
    // track arithmetic cannot pass unnoticed.
    real tie_gap = 0.0;
    bit  tie_seen;

    task automatic run_tie(input int code);
        string name;
        name     = $sformatf("tie at code %0d", code);
        tie_seen = 1'b0;
        pulse_reset(name, rail(code));
        fork
            begin
                wait (trim == 6'(code));
                repeat (12) @(posedge clk);
                #1;
                tie_seen = 1'b1;
                tie_gap  = dut.held - dut.boundary[16];
            end
        join_none
        finish_search(name, code - 1);
        disable fork;
        $display("%s: held minus T_16 %g V", name, tie_gap);
        check($sformatf("%s: held minus T_16 %g V", name, tie_gap),
              tie_seen && tie_gap < 0.0 && tie_gap > -1.0e-15);
    endtask

    // -----------------------------------------------------------------------
    // Reset asserted mid-search
    // -----------------------------------------------------------------------
    task automatic run_interrupted(input int after, input int code);
        string name;
        name = $sformatf("reset after %0d clocks, code %0d", after, code);
        pulse_reset(name, between_rails(63 - code));
        repeat (after) @(posedge clk);
        pulse_reset(name, between_rails(code));
        finish_search(name, code);
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    int codes [13] = '{0, 1, 2, 31, 32, 33, 61, 62, 63, 7, 19, 44, 50};

    initial begin
        bit reset_only;
        reset_only = $test$plusargs("reset_only");

        // Power-up with reset released, then reset asserted off the edges
        repeat (4) @(posedge clk);
        #2.3 rst_n = 1'b0;
        @(clk);
        watch_search = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            check("power-up: trim 32 in reset",      trim === 6'd32);
            check("power-up: cal high in reset",     cal === 1'b1);
            check("power-up: cal_done low in reset", cal_done === 1'b0);
        end
        check("parameters loaded", dut.loaded > 0);
        @(posedge clk);
        #3 rst_n = 1'b1;
        finish_search("power-up", 40);

        if (!reset_only) begin
            foreach (codes[i]) begin
                if (codes[i] == 63) run_case("code 63", rail(63) + 0.5 * (rail(63) - rail(62)), 63);
                else                run_case($sformatf("code %0d", codes[i]), between_rails(codes[i]), codes[i]);
            end
            run_case("below code 0", rail(0) - 0.01, 0);
            run_tie(32);
            run_tie(20);
            run_interrupted(60, 45);
            run_interrupted(130, 22);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d",
                 unknown_trim + unknown_cal + unknown_cal_done + unknown_cal_err + unknown_d);
        $finish;
    end

    // Watchdog
    initial begin
        #(1.0e6);
        $fatal(1, "tiq_cal_model_tb did not finish");
    end

endmodule
