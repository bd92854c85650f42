// =============================================================================
// cal_reset.sv  Unknown controller outputs from reset to past done
// =============================================================================

`timescale 1ns / 1ps

module cal_reset;

    localparam int  COMPARATORS  = 15;
    localparam int  BITS         = 5;
    localparam int  OUTPUTS      = BITS * COMPARATORS + 4;
    localparam real PERIOD       = 4.0;
    localparam int  RESET_CYCLES = 4;
    localparam int  DONE_LIMIT   = 200;
    localparam int  AFTER_DONE   = 20;

    logic                        clk   = 1'b0;
    logic                        rst_n = 1'b1;
    logic [COMPARATORS-1:0]      cmp;
    logic [BITS*COMPARATORS-1:0] trim;
    logic                        half;
    logic                        zero;
    logic                        short_inputs;
    logic                        done;

    logic [OUTPUTS-1:0]          outputs;
    logic [OUTPUTS-1:0]          seen_unknown = '0;
    logic                        watching     = 1'b0;

    eucwin_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .half  (half),
        .zero  (zero),
        .short (short_inputs),
        .done  (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------
    // Each comparator reads 1 while its trimmed threshold is below zero, with
    // offsets in trim steps spread over both signs. The case equality keeps cmp
    // at 0 while a trim is unknown, so the bench never feeds x back into the
    // controller and every unknown it counts is the controller's own.
    for (genvar k = 0; k < COMPARATORS; k++) begin : g_model
        localparam int OFFSET = (k * 7) % 25 - 12;

        assign #1 cmp[k] = (($signed(trim[BITS*k +: BITS]) + OFFSET) < 0) === 1'b1;
    end

    // -------------------------------------------------------------------------
    // Unknown bits, sticky
    // -------------------------------------------------------------------------
    assign outputs = {done, short_inputs, zero, half, trim};

    always @(outputs or posedge clk or negedge clk or posedge watching)
        if (watching)
            for (int i = 0; i < OUTPUTS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    seen_unknown[i] <= 1'b1;

    function automatic int count_ones(input logic [OUTPUTS-1:0] bits);
        count_ones = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count_ones += (bits[i] === 1'b1);
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int cycles_to_done;

    initial begin
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #0.1 watching = 1'b1;

        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        cycles_to_done = 0;
        while (done !== 1'b1 && cycles_to_done < DONE_LIMIT) begin
            @(posedge clk);
            cycles_to_done++;
        end
        if (done !== 1'b1) begin
            $display("no done within %0d cycles of reset release", DONE_LIMIT);
            $fatal(1);
        end

        repeat (AFTER_DONE) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);

        $display("done_cycles %0d", cycles_to_done);
        $display("unknown_bits %0d", count_ones(seen_unknown));
        $finish;
    end

endmodule
