// ---------------------------------------------------------------------------
// tiq_cal_tb.sv  Self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tiq_cal_tb;

    localparam real PERIOD      = 10.0;
    localparam int  DONE_CLOCKS = 148;
    localparam int  MAX_CLOCKS  = 160;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mid_q = 1'b0;
    logic [5:0] trim;
    logic       cal;
    logic       cal_done;
    logic       cal_err;

    int target = 0;
    int passed = 0;
    int failed = 0;
    int clocks = 0;

    tiq_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mid      (mid_q),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Unit 16 and its register
    // mid is high while the rail is too low, that is while trim lies below the
    // target, and reaches the search through the register of unit 16.
    always_ff @(posedge clk)
        mid_q <= (int'(trim) < target);

    // Edge count since reset release
    always @(posedge clk or negedge rst_n)
        if (!rst_n) clocks <= 0;
        else        clocks <= clocks + 1;

    // Trim moves only at decision edges
    logic [5:0] trim_seen = 6'b100000;
    int         moves_off_schedule = 0;

    always @(posedge clk) begin
        #1;
        if (rst_n && trim !== trim_seen) begin
            if ((clocks - 1) % 24 != 0 || clocks < 25 || clocks > 145)
                moves_off_schedule++;
            trim_seen = trim;
        end
        if (!rst_n)
            trim_seen = trim;
    end

    // Checks
    task automatic check(input string name, input logic ok);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (target %0d): trim %0d cal %b cal_done %b cal_err %b clocks %0d",
                     name, target, trim, cal, cal_done, cal_err, clocks);
        end
    endtask

    task automatic check_reset_state(input string name);
        check({name, " trim"},     trim === 6'd32);
        check({name, " cal"},      cal === 1'b1);
        check({name, " cal_done"}, cal_done === 1'b0);
        check({name, " cal_err"},  cal_err === 1'b0);
    endtask

    // Reset low, then release 3 ns after a rising edge
    task automatic reset_and_release();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("reset");
        @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    // One complete search
    task automatic run_search(input int code);
        int expected;
        logic expected_err;

        target       = code;
        expected     = (code > 0) ? code - 1 : 0;
        expected_err = (expected == 0) || (expected == 63);

        moves_off_schedule = 0;
        reset_and_release();

        while (cal_done !== 1'b1 && clocks < MAX_CLOCKS + 10) begin
            @(posedge clk);
            #1;
        end

        check("done within limit",  clocks <= MAX_CLOCKS);
        check("done at clock 148",  clocks == DONE_CLOCKS);
        check("final trim",         trim === 6'(expected));
        check("cal_err",            cal_err === expected_err);
        check("cal low",            cal === 1'b0);
        check("trim on schedule",   moves_off_schedule == 0);
        $display("target %2d: trim %2d, cal_done at clock %0d, cal_err %b",
                 code, trim, clocks, cal_err);

        // Result holds
        target = 63 - code;
        repeat (60) @(posedge clk);
        #1;
        check("trim holds",         trim === 6'(expected));
        check("cal_done holds",     cal_done === 1'b1);
        check("cal_err holds",      cal_err === expected_err);
    endtask

    // Cases
    // With mid = (trim < target) the search ends at target - 1, so target 64
    // is the case that ends at code 63.
    int codes[8] = '{0, 1, 17, 32, 46, 62, 63, 64};

    initial begin
        rst_n = 1'b0;
        #1;
        check_reset_state("power-up");

        foreach (codes[i])
            run_search(codes[i]);

        // Reset asserted again during the third bit
        target = 46;
        reset_and_release();
        repeat (60) @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        check_reset_state("reset mid-search");
        run_search(17);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tiq_cal_tb failed");
        $finish;
    end

endmodule
