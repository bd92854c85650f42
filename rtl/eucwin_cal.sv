// =============================================================================
// eucwin_cal.sv  Start-up offset calibration of the fifteen comparators
// =============================================================================

module eucwin_cal #(
    parameter int COMPARATORS = 15,
    parameter int BITS        = 5,
    parameter int SETTLE      = 2,
    parameter int LATENCY     = 2,
    parameter int VOTES       = 7
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic [COMPARATORS-1:0]      cmp,
    output logic [BITS*COMPARATORS-1:0] trim,
    output logic                        half,
    output logic                        zero,
    /* verilator lint_off SYMRSVDWORD */
    output logic                        short,
    /* verilator lint_on SYMRSVDWORD */
    output logic                        done
);

    // -------------------------------------------------------------------------
    // Sequence state, rising edge
    // -------------------------------------------------------------------------
    typedef enum logic [1:0] {S_SETTLE, S_SEARCH, S_DONE} state_t;

    localparam int PHASE_LAST = LATENCY + VOTES - 1;
    localparam int MAJORITY   = VOTES / 2 + 1;

    state_t                 state;
    logic [1:0]             settle_count;
    logic [3:0]             phase;
    logic [2:0]             position;
    logic [2:0]             votes  [COMPARATORS];
    logic [BITS-1:0]        code   [COMPARATORS];

    logic                   voting;
    logic                   last_vote;

    assign voting    = (state == S_SEARCH) && (phase >= 4'(LATENCY));
    assign last_vote = (state == S_SEARCH) && (phase == 4'(PHASE_LAST));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_SETTLE;
            settle_count <= '0;
            phase        <= '0;
            position     <= 3'(BITS - 1);
        end else begin
            case (state)
                S_SETTLE: begin
                    if (settle_count == 2'(SETTLE)) begin
                        state <= S_SEARCH;
                        phase <= '0;
                    end else begin
                        settle_count <= settle_count + 2'd1;
                    end
                end

                S_SEARCH: begin
                    if (last_vote) begin
                        phase <= '0;
                        if (position == '0)
                            state <= S_DONE;
                        else
                            position <= position - 3'd1;
                    end else begin
                        phase <= phase + 4'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Votes and search registers, one set per comparator
    // -------------------------------------------------------------------------
    // A comparator that reads 1 with both inputs at the common mode has its
    // threshold below zero, so its trim must rise and the trial bit is kept.
    for (genvar k = 0; k < COMPARATORS; k++) begin : g_comparator
        logic [2:0] ones;

        assign ones = votes[k] + {2'b00, cmp[k]};

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                votes[k] <= '0;
                code[k]  <= '0;
            end else begin
                if (state == S_SETTLE && settle_count == 2'(SETTLE))
                    code[k][BITS-1] <= 1'b1;

                if (last_vote) begin
                    votes[k]           <= '0;
                    code[k][position]  <= (ones >= 3'(MAJORITY));
                    if (position != '0)
                        code[k][position - 3'd1] <= 1'b1;
                end else if (voting) begin
                    votes[k] <= ones;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs, falling edge
    // -------------------------------------------------------------------------
    // The trims move while the latches are in reset, half a cycle after the
    // search registers. Offset binary u becomes two's complement T = u - 16.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zero  <= 1'b1;
            short <= 1'b1;
            half  <= 1'b0;
            done  <= 1'b0;
            for (int k = 0; k < COMPARATORS; k++)
                trim[BITS*k +: BITS] <= {1'b1, {(BITS-1){1'b0}}};
        end else begin
            zero  <= (state != S_DONE);
            short <= (state != S_DONE);
            half  <= (state == S_DONE);
            done  <= (state == S_DONE);
            for (int k = 0; k < COMPARATORS; k++)
                trim[BITS*k +: BITS] <= {~code[k][BITS-1], code[k][BITS-2:0]};
        end
    end

endmodule
