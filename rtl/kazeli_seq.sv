// kazeli_seq: wake-up sequencer of the Kazeli switched-capacitor low-pass.
//
// EN low resets everything asynchronously: BIAS_EN, CLK_EN and READY low, INT_RST high.
// EN high: BIAS_EN follows EN at once (a buffer, so the bias starts before the clock);
// CLK_EN rises after a two-flop synchroniser of EN; INT_RST holds the integrators reset for
// N_RST more cycles of CLK, then falls in the same cycle that READY rises. Both stay so
// while EN is high. Every output is a flop output, or a buffer of EN for BIAS_EN.
module kazeli_seq #(
    parameter int N_RST = 4                   // integrator reset cycles after CLK_EN, >= 1
) (
    input  logic CLK,                         // bench clock, 10 MHz
    input  logic EN,                          // enable, asynchronous, active high
    output logic BIAS_EN,                     // bias and VCM enable
    output logic CLK_EN,                      // clock generator enable
    output logic INT_RST,                     // integrator reset, active high
    output logic READY                        // output valid
);
    localparam int CW = (N_RST > 1) ? $clog2(N_RST) : 1;

    logic           meta;                     // first synchroniser flop
    logic [CW-1:0]  cnt;                      // reset cycles counted since CLK_EN
    logic           last;                     // this cycle ends the reset

    assign BIAS_EN = EN;
    assign last    = CLK_EN && (cnt == CW'(N_RST - 1));

    // Two-flop synchroniser of EN; its second flop is CLK_EN.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            meta   <= 1'b0;
            CLK_EN <= 1'b0;
        end else begin
            meta   <= EN;
            CLK_EN <= meta;
        end
    end

    // Reset counter: counts the cycles with CLK_EN high until READY.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)
            cnt <= '0;
        else if (CLK_EN && !READY && !last)
            cnt <= cnt + 1'b1;
    end

    // READY rises and INT_RST falls on the same edge, each from its own flop.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            READY   <= 1'b0;
            INT_RST <= 1'b1;
        end else if (last) begin
            READY   <= 1'b1;
            INT_RST <= 1'b0;
        end
    end
endmodule
