* ==============================================================================================
* kazeli_biquad.spice    low-Q Fleischer-Laker biquad, the drawn core
* ==============================================================================================
*
*   H(z) = -[K2 z^2 + (K1K5-K2-K3) z + K3] / [(1+K6) z^2 + (K4K5-K6-2) z + 1]
*   K1..K6 = 6, 0, 1, 6, 6, 7 units; CI = 8 units; 42 units a side.
*   integrator 1:  V1(n) = V1(n-1) - K1 X(n-1) - K4 Y(n-1)
*   integrator 2:  (1+K6) Y(n) - Y(n-1) = K5 V1(n) + K3 X(n-1)
*
* Device-only: this file is the layout's LVS schematic (layout/kazeli_biquad.tcl). DC gain -1:
* kazeli_top takes OUTP from YN. V1P and V1N are ports so that the extracted core's integrator 1
* can be observed.
* Each virtual ground is two ports, the network side (G1A..G2B: switches, top plates, top bus)
* and the OTA's input gate (I1A..I2B), and each CMFB's sense gates are ports of their own
* (S1P..S2N). The level above joins G1A to I1A, V1P to S1P and so on: the stability benches
* break each loop there, at the OTA's input gates and at the CMFB's sense gates, on the
* extracted netlist.

.include kazeli_caps.spice
.include kazeli_biquad_sc.spice

.subckt kazeli_biquad XP XN YP YN V1P V1N G1A G1B G2A G2B I1A I1B I2A I2B S1P S1N S2P S2N
+ VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA VSS
XSC XP XN YP YN V1P V1N G1A G1B G2A G2B VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA VSS
+ kazeli_biquad_sc

* integrators: V(V1P)-V(V1N) = A (V(I1B)-V(I1A)), each CMFB sensing S1P S1N or S2P S2N
XOTA1 I1B I1A V1P V1N S1P S1N VCM VBN VBP VCN VCP VDDA VSS kazeli_ota
XOTA2 I2B I2A YP  YN  S2P S2N VCM VBN VBP VCN VCP VDDA VSS kazeli_ota
.ends kazeli_biquad
