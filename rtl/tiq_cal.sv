// ---------------------------------------------------------------------------
// tiq_cal.sv  Successive-approximation search of the rail trim code
// ---------------------------------------------------------------------------

module tiq_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mid,
    output logic [5:0] trim,
    output logic       cal,
    output logic       cal_done,
    output logic       cal_err
);

    localparam int SETTLE_CLOCKS = 24;
    localparam int TAIL_CLOCKS   = 3;

    typedef enum logic [1:0] {
        START  = 2'd0,
        SEARCH = 2'd1,
        TAIL   = 2'd2,
        DONE   = 2'd3
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic       mid_sync;

    // Midscale synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mid_sync <= 1'b0;
        else        mid_sync <= mid;

    // Search
    // The first edge after reset release only moves the state from START to
    // SEARCH. A release close to that edge can then leave no register split.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= 6'b100000;
            cal_done  <= 1'b0;
            cal_err   <= 1'b0;
        end else begin
            unique case (state)
                START:
                    state <= SEARCH;

                SEARCH:
                    if (count == 5'(SETTLE_CLOCKS - 1)) begin
                        count           <= '0;
                        trim[bit_index] <= mid_sync;
                        if (bit_index == 3'd0) begin
                            state <= TAIL;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 5'd1;
                    end

                TAIL:
                    if (count == 5'(TAIL_CLOCKS - 1)) begin
                        state    <= DONE;
                        cal_done <= 1'b1;
                        cal_err  <= (trim == 6'd0) || (trim == 6'd63);
                    end else begin
                        count <= count + 5'd1;
                    end

                DONE: ;
            endcase
        end
    end

    assign cal = ~cal_done;

endmodule
