// =============================================================================================
// kazeli_seq_tb.sv       sequencer against a reference model, cycle by cycle
// =============================================================================================
`timescale 1ns / 1ps

module kazeli_seq_tb #(
    parameter int N_RST = 2                   // the specified count, not read from the design
);
    localparam real PERIOD = 100.0;           // 10 MHz
    localparam real FIRST  = 50.0;            // first rising edge of CLK
    localparam int  SEED   = 20261224;

    logic CLK;
    logic EN;
    logic BIAS_EN, CLK_EN, INT_RST, READY;

    // Design under test
    // No parameter is passed: the bench sees the count that the filter is built with.
    kazeli_seq dut (
        .CLK     (CLK),
        .EN      (EN),
        .BIAS_EN (BIAS_EN),
        .CLK_EN  (CLK_EN),
        .INT_RST (INT_RST),
        .READY   (READY)
    );

    // Clock
    initial begin
        CLK = 1'b0;
        #(FIRST);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ==========================================================================================
    // Reference model
    // ==========================================================================================
    // The sequence as specified: counted in rising CLK edges met with EN high since EN last
    // rose. CLK_EN is high from the second such edge, READY from edge 2 + N_RST.
    int edges;

    always @(posedge CLK or negedge EN) begin
        if (!EN)
            edges <= 0;
        else if (edges < N_RST + 2)
            edges <= edges + 1;
    end

    function automatic logic [3:0] expected();
        logic bias, clock, ready;
        bias  = (EN === 1'b1);
        clock = bias && (edges >= 2);
        ready = bias && (edges >= N_RST + 2);
        return {bias, clock, !ready, ready};
    endfunction

    // ==========================================================================================
    // Comparison
    // ==========================================================================================
    int  checks   = 0;
    int  failures = 0;
    bit  trace    = 0;

    task automatic compare(input string where);
        logic [3:0] got, want;
        got  = {BIAS_EN, CLK_EN, INT_RST, READY};
        want = expected();
        checks++;
        if (got !== want) begin
            if (failures < 10)
                $display("mismatch at %0.1f ns (%s): BIAS_EN CLK_EN INT_RST READY = %b, model %b",
                         $realtime, where, got, want);
            for (int i = 0; i < 4; i++)
                failures += (got[i] !== want[i]);
        end
    endtask

    // mid-cycle, away from both edges
    always @(negedge CLK)
        compare("mid-cycle");

    // after every change of EN, before the next edge can act
    always @(EN) begin
        #5;
        compare("EN + 5 ns");
    end

    // sequences completed
    int ready_rises = 0;

    always @(posedge READY)
        ready_rises++;

    // output changes, printed with +trace
    always @(BIAS_EN or CLK_EN or INT_RST or READY)
        if (trace)
            $display("trace %10.1f ns  EN %b  BIAS_EN %b  CLK_EN %b  INT_RST %b  READY %b",
                     $realtime, EN, BIAS_EN, CLK_EN, INT_RST, READY);

    // ==========================================================================================
    // Stimulus
    // ==========================================================================================
    // Waits to a time given by the edge count ahead of now and an offset from that edge
    // (negative: before it).
    task automatic at_edge(input int ahead, input real offset);
        real now, next;
        now  = $realtime;
        next = FIRST + PERIOD * ($floor((now - FIRST) / PERIOD) + 1.0);
        next = next + PERIOD * (ahead - 1) + offset;
        if (next <= now)
            next = next + PERIOD;
        #(next - now);
    endtask

    // EN high for a whole number of cycles, rising and falling at given offsets from an edge
    task automatic pulse(input int cycles, input real rise, input real fall, input int gap);
        at_edge(1, rise);
        EN = 1'b1;
        at_edge(cycles, fall);
        EN = 1'b0;
        at_edge(gap, 20.0);
    endtask

    // first rises after the long wake-up
    real t_rise = 1.0e9, t_clk_en = 0.0, t_ready = 0.0;

    always @(posedge CLK_EN)
        if (t_clk_en < t_rise)
            t_clk_en = $realtime;

    always @(posedge READY)
        if (t_ready < t_rise)
            t_ready = $realtime;

    initial begin
        int seed;
        real wait_ns, phase;

        if ($test$plusargs("trace"))
            trace = 1;
        EN = 1'b0;
        at_edge(3, 20.0);

        // Wake-up with EN long high
        at_edge(1, 30.0);
        EN     = 1'b1;
        t_rise = $realtime;
        at_edge(200, 30.0);
        EN = 1'b0;
        if (t_clk_en > t_rise && t_ready > t_rise)
            $display("sequence: EN rises %0.1f ns after an edge; CLK_EN %0.1f ns and READY %0.1f ns after EN",
                     30.0, t_clk_en - t_rise, t_ready - t_rise);
        else
            $display("sequence: CLK_EN or READY did not rise in 200 cycles of EN high");
        at_edge(3, 20.0);

        // Pulses of every length through the sequence and past it
        for (int cycles = 1; cycles <= N_RST + 6; cycles++)
            pulse(cycles, 30.0, 60.0, 1 + cycles % 3);

        // EN dropping just after each stage's edge
        for (int cycles = 1; cycles <= N_RST + 3; cycles++)
            pulse(cycles, -40.0, 0.2, 2);

        // EN rising and falling close to the clock edges
        pulse(N_RST + 4, -1.0, -1.0, 2);
        pulse(N_RST + 4, -0.1, -0.1, 2);
        pulse(N_RST + 4, 0.1, 0.1, 2);
        pulse(N_RST + 4, 1.0, 1.0, 2);
        pulse(N_RST + 2, -0.1, 0.1, 2);
        pulse(N_RST + 2, 0.1, -0.1, 2);

        // Glitches: EN high between two edges, EN low between two edges once READY
        at_edge(1, 10.0);
        EN = 1'b1;
        #80;
        EN = 1'b0;
        at_edge(2, 20.0);
        at_edge(1, 10.0);
        EN = 1'b1;
        at_edge(N_RST + 5, 10.0);
        EN = 1'b0;
        #20;
        EN = 1'b1;
        at_edge(N_RST + 5, 10.0);
        EN = 1'b0;
        at_edge(3, 20.0);

        // Random toggles
        // Kept 50 ps from a rising edge, where no model can tell which came first, and out of the
        // 3 ns before a mid-cycle check and 6 ns after the last toggle, since the kit's models
        // give each gate-level flop 1 ns from reset to output.
        seed = SEED;
        for (int n = 0; n < 400; n++) begin
            wait_ns = 6.0 + (($random(seed) & 32'h7fffffff) % 1500000) / 1000.0;
            #(wait_ns);
            phase = $realtime - FIRST - PERIOD * $floor(($realtime - FIRST) / PERIOD);
            if (phase < 0.05)
                #(0.05 - phase);
            else if (phase > PERIOD - 0.05)
                #(PERIOD - phase + 0.05);
            else if (phase > PERIOD / 2 - 3.0 && phase < PERIOD / 2 + 0.05)
                #(PERIOD / 2 + 0.05 - phase);
            EN = !EN;
        end
        EN = 1'b0;
        at_edge(3, 20.0);

        $display("READY rose %0d times in %0.1f us", ready_rises, $realtime / 1000.0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
