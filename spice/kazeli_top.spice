* ==============================================================================================
* kazeli_top.spice       the Kazeli macro, hand-written top level
* ==============================================================================================
*
*   INP,INN -> kazeli_sec1 (first-order bilinear) -> X -> kazeli_biquad (Fleischer-Laker) -> Y
*   The biquad inverts at DC, so OUTP is taken from YN and OUTN from YP: the macro is
*   non-inverting. VSS is the one ground. The ADC samples OUTP/OUTN as CLK rises and must
*   track in P2 only: its track switch closes 5 to 15 ns after CLK falls (README, Interface).
*
* The leaf cells, the sequencer and the biquad core are supplied beside this file by the
* sign-off configuration: kazeli_biquad as its extraction once drawn, else its device-only
* schematic. Nothing here defines kazeli_biquad, so a run cannot fall back on a schematic core
* unnoticed.

.include kazeli_sec1.spice

.subckt kazeli_top VDDA VDDD VSS INP INN OUTP OUTN VCM CLK EN IBIAS READY
* wake-up sequencer (kit cells on VDDD): BIAS_EN follows EN, CLK_EN after two flops,
* INT_RST released N_RST cycles later together with READY
XSEQ CLK EN BIAS_EN CLK_EN INT_RST READY VDDD VSS kazeli_seq
XBIAS IBIAS BIAS_EN VBN VBP VCN VCP VDDA VSS kazeli_bias
XVCM BIAS_EN VCM VDDA VSS kazeli_vcm
XCLK CLK CLK_EN P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA VSS kazeli_clkgen
XSEC1 INP INN XP XN VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA VSS kazeli_sec1
* Y of the biquad: YP to OUTN and YN to OUTP (the biquad's DC gain is -1)
* the core's split virtual grounds (G to I) and CMFB sense gates (S to the outputs) joined
XBQ XP XN OUTN OUTP V1P V1N G1A G1B G2A G2B G1A G1B G2A G2B V1P V1N OUTN OUTP VCM INT_RST
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA VSS kazeli_biquad

* ---- estimated wire loads (schematic) ----
* phase lines across both sections, about 600 um of metal 2 each: 100 fF
CWP1  P1  VSS 100f
CWP1B P1B VSS 100f
CWP1E P1E VSS 100f
CWP1EB P1EB VSS 100f
CWP2  P2  VSS 100f
CWP2B P2B VSS 100f
CWP2E P2E VSS 100f
CWP2EB P2EB VSS 100f
* bias lines to three OTAs, VCM to every VCM-side switch, X between the sections
CWVBN VBN VSS 50f
CWVBP VBP VSS 50f
CWVCN VCN VSS 50f
CWVCP VCP VSS 50f
CWVCM VCM VSS 150f
CWXP XP VSS 30f
CWXN XN VSS 30f
.ends kazeli_top
