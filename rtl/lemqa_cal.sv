// ============================================================================
// lemqa_cal.sv   start-up binary search on the tail DAC
// ============================================================================

`timescale 1ps / 1ps

module lemqa_cal #(
    parameter int BITS         = 5,
    parameter int PERIODS      = 8,   // quench periods per bit
    parameter int STEP_DIVIDE  = 1    // clock cycles per quench period
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            dec,
    output logic [BITS-1:0] code,
    output logic            done
);

    // reset release synchroniser

    logic [1:0] rst_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign run = rst_sync[1];

    // step enable, one pulse per quench period

    localparam int DIVIDE_WIDTH = (STEP_DIVIDE > 1) ? $clog2(STEP_DIVIDE) : 1;

    logic [DIVIDE_WIDTH-1:0] divide;
    logic                    step;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                           divide <= '0;
        else if (!run)                        divide <= '0;
        else if (divide == STEP_DIVIDE - 1)   divide <= '0;
        else                                  divide <= divide + 1'b1;

    assign step = run && (divide == STEP_DIVIDE - 1);

    // period and bit counters

    localparam int PERIOD_WIDTH = $clog2(PERIODS);
    localparam int BIT_WIDTH    = $clog2(BITS + 1);

    logic [PERIOD_WIDTH-1:0] period;
    logic [BIT_WIDTH-1:0]    bit_index;
    logic [1:0]              votes;
    logic                    last_period;
    logic                    vote_period;

    assign last_period = (period == PERIOD_WIDTH'(PERIODS - 1));
    assign vote_period = (period >= PERIOD_WIDTH'(PERIODS - 3));

    // The decision sampled at a clock edge belongs to the strobe of the
    // period before, so the three votes are the last three strobes of a bit,
    // taken after the DAC has settled for four periods.

    localparam logic [BITS-1:0] MIDSCALE = 1 << (BITS - 1);

    logic [1:0] tally;
    logic       too_large;

    assign tally     = votes + {1'b0, dec};
    assign too_large = tally >= 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= MIDSCALE;
            done      <= 1'b0;
            period    <= '0;
            bit_index <= '0;
            votes     <= '0;
        end else if (!run) begin
            code      <= MIDSCALE;
            done      <= 1'b0;
            period    <= '0;
            bit_index <= '0;
            votes     <= '0;
        end else if (step && !done) begin
            if (!last_period) begin
                period <= period + 1'b1;
                if (vote_period)
                    votes <= tally;
            end else begin
                period <= '0;
                votes  <= '0;

                if (too_large)
                    code[BITS-1-bit_index] <= 1'b0;

                if (bit_index == BIT_WIDTH'(BITS - 1))
                    done <= 1'b1;
                else begin
                    bit_index              <= bit_index + 1'b1;
                    code[BITS-2-bit_index] <= 1'b1;
                end
            end
        end
    end

endmodule
