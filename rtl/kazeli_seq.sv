// =============================================================================================
// kazeli_seq.sv          wake-up sequencer of the Kazeli filter
// =============================================================================================
module kazeli_seq #(
    parameter int N_RST = 2                   // integrator reset cycles after CLK_EN, >= 1
) (
    input  logic CLK,                         // bench clock, 10 MHz
    input  logic EN,                          // enable, active high; low resets all at once
    output logic BIAS_EN,                     // bias and VCM enable, a buffer of EN
    output logic CLK_EN,                      // clock generator enable
    output logic INT_RST,                     // integrator reset, active high
    output logic READY                        // output valid
);
    logic              meta;                  // first synchroniser flop
    logic [N_RST-1:0]  hold;                  // CLK_EN delayed by 1 to N_RST cycles
    logic [N_RST:0]    shifted;

    assign BIAS_EN = EN;                      // so the bias starts before the clock
    assign READY   = hold[N_RST-1];
    assign shifted = {hold, CLK_EN};

    // INT_RST is READY inverted rather than a flop of its own: the two switch one gate apart,
    // and the sequencer, simulated as kit transistors in every whole-filter run, stays small.
    assign INT_RST = !READY;

    // Synchroniser of EN
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            meta   <= 1'b0;
            CLK_EN <= 1'b0;
        end else begin
            meta   <= EN;
            CLK_EN <= meta;                   // second flop is the output
        end
    end

    // Reset count: a shift chain from CLK_EN to READY
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)
            hold <= '0;
        else
            hold <= shifted[N_RST-1:0];
    end
endmodule
