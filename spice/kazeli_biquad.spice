* kazeli_biquad: fully differential low-Q Fleischer-Laker biquad (hand-written; the core).
*
*   H(z) = -[K2 z^2 + (K1K5-K2-K3) z + K3] / [(1+K6) z^2 + (K4K5-K6-2) z + 1]
*   K1..K6 = 0.750, 0, 0.125, 0.750, 0.750, 0.875 = 6, 0, 1, 6, 6, 7 units; CI = 8 units.
*   K2 = 0: no unswitched input capacitor.  DC gain -1 (kazeli_top takes OUTP from YN).
*   42 units a side, 84 in all; the unit is 200 fF (spice/kazeli_caps.spice).
* As two integrators:
*   integrator 1:  V1(n) = V1(n-1) - K1 X(n-1) - K4 Y(n-1)            (both inputs delayed)
*   integrator 2:  (1+K6) Y(n) - Y(n-1) = K5 V1(n) + K3 X(n-1)          (K5, K6 delay-free; K3 delayed)
*
* Phases (sample n at the end of P2 of period n; P1 while CLK is high, P2 while low):
*   P1: integrator 1 takes K1 X(n-1) and K4 Y(n-1) (sampled in P2 before) onto G1;
*       integrator 2 takes K3 X(n-1) onto G2; K5 and K6 have both plates at VCM.
*   P2: integrator 1 holds V1(n); K1, K4 and K3 sample X(n), Y(n), X(n) against VCM;
*       integrator 2 takes K5 V1(n) with the damping K6 Y(n); the ADC tracks Y.
* Virtual-ground and VCM-side switches run on the early phases P1E, P2E (bottom-plate
* sampling): every capacitor that reads X takes it as P2E falls, with the first section's
* unswitched K1, so the samples obey the equations for a continuous-time input.
* Signs: a delayed branch (sample in P2, transfer in P1) adds +K v(n-1) into its integrator's
* side-a output, a delay-free branch -K v(n); so K1, K4 (negative) and K5 (positive) take the
* other side's signal (cross-coupled), and K3 and K6 the same side's.
*
* Side a: G1A (OTA1 VINN) with CI1 to V1P, G2A (OTA2 VINN) with CI2 to YP; side b mirrors it.
* Capacitor ports: T (top plate, c0) towards the virtual ground, B (bottom plate) driven.

* The biquad is its two OTAs and its switched-capacitor network kazeli_biquad_sc, a subcircuit
* of its own with the virtual grounds and V1 as ports, so that the stability bench can break each
* loop at the OTA's input gates (benches/stability.sp).

.subckt kazeli_biquad XP XN YP YN VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB
+ VBN VBP VCN VCP VDDA VSS
XSC XP XN YP YN V1P V1N G1A G1B G2A G2B VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA VSS
+ kazeli_biquad_sc
* integrator 1: V(V1P)-V(V1N) = A (V(G1B)-V(G1A)); integrator 2 likewise to YP, YN.
* Each CMFB senses its own OTA's outputs.
XOTA1 G1B G1A V1P V1N V1P V1N VCM VBN VBP VCN VCP VDDA VSS kazeli_ota
XOTA2 G2B G2A YP  YN  YP  YN  VCM VBN VBP VCN VCP VDDA VSS kazeli_ota
.ends kazeli_biquad

.subckt kazeli_biquad_sc XP XN YP YN V1P V1N G1A G1B G2A G2B VCM INT_RST P1 P1B P1E P1EB
+ P2 P2B P2E P2EB VDDA VSS

* reset phase complement (kit devices, minimum size: four switch gates)
XMRP RSTB INT_RST VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRN RSTB INT_RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* ================= side a =================
XCI1A G1A  V1P  VSS kazeli_c8
XCI2A G2A  YP   VSS kazeli_c8
* K1: delayed, cross-coupled (XN onto side a): -K1 X(n-1)
XK1A  K1AT K1AB VSS kazeli_c6
XS1A1 K1AB XN   P2  P2B  VDDA VSS kazeli_tg
XS1A2 K1AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS1A3 K1AT VCM  P2E P2EB VDDA VSS kazeli_tg
XS1A4 K1AT G1A  P1E P1EB VDDA VSS kazeli_tg
* K4: delayed, cross-coupled (YN onto side a): -K4 Y(n-1)
XK4A  K4AT K4AB VSS kazeli_c6
XS4A1 K4AB YN   P2  P2B  VDDA VSS kazeli_tg
XS4A2 K4AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS4A3 K4AT VCM  P2E P2EB VDDA VSS kazeli_tg
XS4A4 K4AT G1A  P1E P1EB VDDA VSS kazeli_tg
* K5: delay-free, cross-coupled (V1N onto side a): +K5 V1(n)
XK5A  K5AT K5AB VSS kazeli_c6
XS5A1 K5AB V1N  P2  P2B  VDDA VSS kazeli_tg
XS5A2 K5AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS5A3 K5AT G2A  P2E P2EB VDDA VSS kazeli_tg
XS5A4 K5AT VCM  P1E P1EB VDDA VSS kazeli_tg
* K6: damping, delay-free from the own output: -K6 Y(n)
XK6A  K6AT K6AB VSS kazeli_c7
XS6A1 K6AB YP   P2  P2B  VDDA VSS kazeli_tg
XS6A2 K6AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS6A3 K6AT G2A  P2E P2EB VDDA VSS kazeli_tg
XS6A4 K6AT VCM  P1E P1EB VDDA VSS kazeli_tg
* K3: delayed, direct (XP onto side a): +K3 X(n-1)
XK3A  K3AT K3AB VSS kazeli_c1
XS3A1 K3AB XP   P2  P2B  VDDA VSS kazeli_tg
XS3A2 K3AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS3A3 K3AT VCM  P2E P2EB VDDA VSS kazeli_tg
XS3A4 K3AT G2A  P1E P1EB VDDA VSS kazeli_tg
* integrator resets
XSR1A G1A  V1P  INT_RST RSTB VDDA VSS kazeli_tg
XSR2A G2A  YP   INT_RST RSTB VDDA VSS kazeli_tg

* ================= side b =================
XCI1B G1B  V1N  VSS kazeli_c8
XCI2B G2B  YN   VSS kazeli_c8
XK1B  K1BT K1BB VSS kazeli_c6
XS1B1 K1BB XP   P2  P2B  VDDA VSS kazeli_tg
XS1B2 K1BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS1B3 K1BT VCM  P2E P2EB VDDA VSS kazeli_tg
XS1B4 K1BT G1B  P1E P1EB VDDA VSS kazeli_tg
XK4B  K4BT K4BB VSS kazeli_c6
XS4B1 K4BB YP   P2  P2B  VDDA VSS kazeli_tg
XS4B2 K4BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS4B3 K4BT VCM  P2E P2EB VDDA VSS kazeli_tg
XS4B4 K4BT G1B  P1E P1EB VDDA VSS kazeli_tg
XK5B  K5BT K5BB VSS kazeli_c6
XS5B1 K5BB V1P  P2  P2B  VDDA VSS kazeli_tg
XS5B2 K5BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS5B3 K5BT G2B  P2E P2EB VDDA VSS kazeli_tg
XS5B4 K5BT VCM  P1E P1EB VDDA VSS kazeli_tg
XK6B  K6BT K6BB VSS kazeli_c7
XS6B1 K6BB YN   P2  P2B  VDDA VSS kazeli_tg
XS6B2 K6BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS6B3 K6BT G2B  P2E P2EB VDDA VSS kazeli_tg
XS6B4 K6BT VCM  P1E P1EB VDDA VSS kazeli_tg
XK3B  K3BT K3BB VSS kazeli_c1
XS3B1 K3BB XN   P2  P2B  VDDA VSS kazeli_tg
XS3B2 K3BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS3B3 K3BT VCM  P2E P2EB VDDA VSS kazeli_tg
XS3B4 K3BT G2B  P1E P1EB VDDA VSS kazeli_tg
XSR1B G1B  V1N  INT_RST RSTB VDDA VSS kazeli_tg
XSR2B G2B  YN   INT_RST RSTB VDDA VSS kazeli_tg

* ---- estimated wire loads (schematic only; the drawn core takes its own from extraction) ----
* virtual grounds, 20 fF; OTA outputs across the array, 40 fF; Y also runs to the macro pins, 60 fF
CWG1A G1A VSS 20f
CWG1B G1B VSS 20f
CWG2A G2A VSS 20f
CWG2B G2B VSS 20f
CWV1P V1P VSS 40f
CWV1N V1N VSS 40f
CWYP  YP  VSS 60f
CWYN  YN  VSS 60f
* switch-to-plate straps, 5 fF each
CWK1AT K1AT VSS 5f
CWK1AB K1AB VSS 5f
CWK4AT K4AT VSS 5f
CWK4AB K4AB VSS 5f
CWK5AT K5AT VSS 5f
CWK5AB K5AB VSS 5f
CWK6AT K6AT VSS 5f
CWK6AB K6AB VSS 5f
CWK3AT K3AT VSS 5f
CWK3AB K3AB VSS 5f
CWK1BT K1BT VSS 5f
CWK1BB K1BB VSS 5f
CWK4BT K4BT VSS 5f
CWK4BB K4BB VSS 5f
CWK5BT K5BT VSS 5f
CWK5BB K5BB VSS 5f
CWK6BT K6BT VSS 5f
CWK6BB K6BB VSS 5f
CWK3BT K3BT VSS 5f
CWK3BB K3BB VSS 5f
.ends kazeli_biquad_sc
