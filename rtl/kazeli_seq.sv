// =============================================================================================
// kazeli_seq.sv          wake-up sequencer of the Kazeli filter
// =============================================================================================
module kazeli_seq #(
    parameter int N_RST = 4                   // integrator reset cycles after CLK_EN, >= 1
) (
    input  logic CLK,                         // bench clock, 10 MHz
    input  logic EN,                          // enable, active high; low resets all at once
    output logic BIAS_EN,                     // bias and VCM enable, a buffer of EN
    output logic CLK_EN,                      // clock generator enable
    output logic INT_RST,                     // integrator reset, active high
    output logic READY                        // output valid
);
    localparam int CW = (N_RST > 1) ? $clog2(N_RST) : 1;

    logic           meta;                     // first synchroniser flop
    logic [CW-1:0]  cnt;                      // reset cycles counted since CLK_EN
    logic           last;                     // this cycle ends the reset

    assign BIAS_EN = EN;                      // so the bias starts before the clock
    assign last    = CLK_EN && (cnt == CW'(N_RST - 1));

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

    // Reset cycle counter
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)
            cnt <= '0;
        else if (CLK_EN && !READY && !last)
            cnt <= cnt + 1'b1;
    end

    // Reset release and READY
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            READY   <= 1'b0;
            INT_RST <= 1'b1;
        end else if (last) begin              // same edge, each from its own flop
            READY   <= 1'b1;
            INT_RST <= 1'b0;
        end
    end
endmodule
