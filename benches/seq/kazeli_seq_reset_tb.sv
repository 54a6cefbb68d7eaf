// =============================================================================================
// kazeli_seq_reset_tb.sv sequencer outputs known from power-up
// =============================================================================================
`timescale 1ns / 1ps

module kazeli_seq_reset_tb;
    localparam real PERIOD = 100.0;           // 10 MHz

    logic CLK;
    logic EN;
    logic BIAS_EN, CLK_EN, INT_RST, READY;

    // Design under test
    kazeli_seq dut (
        .CLK     (CLK),
        .EN      (EN),
        .BIAS_EN (BIAS_EN),
        .CLK_EN  (CLK_EN),
        .INT_RST (INT_RST),
        .READY   (READY)
    );

    int checks   = 0;
    int unknowns = 0;
    int failures = 0;

    // Outputs: unknowns, then values
    task automatic check(input string where, input logic [3:0] want);
        logic [3:0] got;
        got = {BIAS_EN, CLK_EN, INT_RST, READY};
        checks++;
        for (int i = 0; i < 4; i++) begin
            if (got[i] === 1'bx || got[i] === 1'bz) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("unknown at %0.1f ns (%s): BIAS_EN CLK_EN INT_RST READY = %b",
                             $realtime, where, got);
            end else if (got[i] !== want[i]) begin
                failures++;
                if (failures <= 20)
                    $display("wrong at %0.1f ns (%s): BIAS_EN CLK_EN INT_RST READY = %b, expected %b",
                             $realtime, where, got, want);
            end
        end
    endtask

    // Power-up, clock stopped, then a clocked run
    // EN is driven here, not by a declaration's initial value, which makes no negative edge.
    // +clk=1 holds CLK high and +clk=x leaves it unknown while stopped; the default holds it low.
    initial begin
        string level;

        if (!$value$plusargs("clk=%s", level))
            level = "0";
        CLK = (level == "1") ? 1'b1 : (level == "x") ? 1'bx : 1'b0;
        EN  = 1'b0;

        // clock stopped, EN low
        // The first check waits out the 1 ns that the kit's models give a flop's reset.
        #2;       check("stopped clock, 2 ns",     4'b0010);
        #8;       check("stopped clock, 10 ns",    4'b0010);
        #90;      check("stopped clock, 100 ns",   4'b0010);
        #900;     check("stopped clock, 1 us",     4'b0010);
        #9000;    check("stopped clock, 10 us",    4'b0010);

        // clock starts with EN low
        CLK = 1'b0;
        repeat (5) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
            check("clock running, EN low", 4'b0010);
        end

        // EN high: every output known at every half cycle
        #(PERIOD / 4) EN = 1'b1;
        #(PERIOD / 4);
        repeat (20) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 4) check("clock running, EN high", {1'b1, CLK_EN, INT_RST, READY});
            #(PERIOD / 4) CLK = 1'b0;
            #(PERIOD / 4) check("clock running, EN high", {1'b1, CLK_EN, INT_RST, READY});
            #(PERIOD / 4);
        end
        if ({CLK_EN, INT_RST, READY} !== 3'b101) begin
            failures++;
            $display("not ready after 20 cycles of EN high: CLK_EN INT_RST READY = %b",
                     {CLK_EN, INT_RST, READY});
        end

        // EN low again, clock stopped
        EN = 1'b0;
        #5;       check("EN low again",            4'b0010);
        #1000;    check("EN low again, 1 us",      4'b0010);

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
