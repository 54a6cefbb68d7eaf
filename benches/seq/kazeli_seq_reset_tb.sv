// =============================================================================================
// kazeli_seq_reset_tb.sv sequencer outputs known from power-up
// =============================================================================================
`timescale 1ns / 1ps

module kazeli_seq_reset_tb #(
    parameter int N_RST = 2                   // the specified count, not read from the design
);
    localparam real PERIOD  = 100.0;          // 10 MHz
    localparam real FIRST   = 50.0;           // first rising edge of a free-running CLK
    localparam real EN_RISE = 180.0;          // two edges with EN low, then 30 ns past an edge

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

    // ==========================================================================================
    // Free-running clock
    // ==========================================================================================
    // Runs from time zero in the power-up cases +power=running and +power=en_high.
    initial begin
        string power;

        if ($value$plusargs("power=%s", power) && power != "stopped") begin
            CLK = 1'b0;
            #(FIRST);
            forever begin
                CLK = 1'b1;
                #(PERIOD / 2);
                CLK = 1'b0;
                #(PERIOD / 2);
            end
        end
    end

    // rising edges met with EN high since EN last rose
    int edges = 0;

    always @(posedge CLK or negedge EN)
        if (EN !== 1'b1)
            edges <= 0;
        else
            edges <= edges + 1;

    function automatic logic [3:0] sequence_at();
        logic clock, ready;
        clock = (EN === 1'b1) && (edges >= 2);
        ready = (EN === 1'b1) && (edges >= N_RST + 2);
        return {EN === 1'b1, clock, !ready, ready};
    endfunction

    // ==========================================================================================
    // Power-up, clock stopped, then a clocked run
    // ==========================================================================================
    // EN is driven here, not by a declaration's initial value, which makes no negative edge.
    // +clk=1 holds CLK high and +clk=x leaves it unknown while stopped; the default holds it low.
    task automatic power_up_stopped();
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
    endtask

    // next check time of a free-running CLK, a quarter period after either edge
    function automatic real next_quarter();
        real start;
        start = FIRST + PERIOD / 4;
        return start + PERIOD / 2 * ($floor(($realtime - start) / (PERIOD / 2)) + 1.0);
    endfunction

    // ==========================================================================================
    // Power-up, clock running, EN low for two edges
    // ==========================================================================================
    // The supply ramp as Icarus sees it: every flop starts unknown, the clock already runs and
    // EN is low. Each half cycle is checked against the sequence counted from EN rising.
    task automatic power_up_running();
        EN = 1'b0;

        // EN low
        #2;       check("running clock, 2 ns",     4'b0010);
        while (next_quarter() < EN_RISE) begin
            #(next_quarter() - $realtime) check("running clock, EN low", 4'b0010);
        end

        // EN high, sequence edge by edge
        #(EN_RISE - $realtime) EN = 1'b1;
        #5;       check("running clock, EN + 5 ns", sequence_at());
        repeat (2 * (N_RST + 6)) begin
            #(next_quarter() - $realtime) check("running clock, EN high", sequence_at());
        end
        if ({CLK_EN, INT_RST, READY} !== 3'b101) begin
            failures++;
            $display("not ready after %0d edges of EN high: CLK_EN INT_RST READY = %b",
                     edges, {CLK_EN, INT_RST, READY});
        end

        // EN low again, clock running
        EN = 1'b0;
        #5;       check("running clock, EN low again", 4'b0010);
        repeat (4) begin
            #(next_quarter() - $realtime) check("running clock, EN low again", 4'b0010);
        end
    endtask

    // ==========================================================================================
    // Power-up with EN already high
    // ==========================================================================================
    // Outside the macro's conditions, which require EN low while VDDD ramps: what it gives is
    // printed under its own names and counts into neither failures nor unknowns.
    task automatic power_up_en_high();
        int         count = 0;
        int         first = 0;
        string      edges_seen = "";
        logic [3:0] got;

        EN = 1'b1;
        #(FIRST + PERIOD / 4);
        for (int edge_count = 1; edge_count <= 12; edge_count++) begin
            got = {BIAS_EN, CLK_EN, INT_RST, READY};
            checks++;
            for (int i = 0; i < 4; i++)
                count += (got[i] === 1'bx || got[i] === 1'bz);
            if (first == 0 && !$isunknown(got))
                first = edge_count;
            edges_seen = {edges_seen, " ", $sformatf("%b", got)};
            #(PERIOD);
        end

        $display("edges 1 to 12, BIAS_EN CLK_EN INT_RST READY:%s", edges_seen);
        if (first == 0)
            $display("first known sequence: none in 12 edges");
        else
            $display("first known sequence: from edge %0d", first);
        $display("unknowns_en_high = %0d", count);
    endtask

    // ==========================================================================================
    // Case
    // ==========================================================================================
    initial begin
        string power;

        if (!$value$plusargs("power=%s", power))
            power = "stopped";
        if (power == "stopped") begin
            power_up_stopped();
        end else if (power == "running") begin
            power_up_running();
        end else if (power == "en_high") begin
            power_up_en_high();
            $display("checks = %0d", checks);
            $finish;
        end else begin
            $display("unknown case +power=%s", power);
            $fatal(1);
        end

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
