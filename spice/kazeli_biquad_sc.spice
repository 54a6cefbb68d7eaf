* ==============================================================================================
* kazeli_biquad_sc.spice switched-capacitor network of the biquad core
* ==============================================================================================
*
* Device-only: the layout's LVS schematic, inside spice/kazeli_biquad.spice.
*
* Side a: G1A (OTA1 VINN) with CI1 to V1P, G2A (OTA2 VINN) with CI2 to YP; side b mirrors it.
* A delayed branch (sample in P2, transfer in P1) adds +K v(n-1) into its integrator's side-a
* output, a delay-free branch -K v(n); so K1, K4 and K5 take the other side's signal
* (cross-coupled), K3 and K6 the same side's. Capacitor ports: T (top plate, c0) towards the
* virtual ground, B (bottom plate) driven. Virtual-ground and VCM-side switches run on P1E, P2E.

.subckt kazeli_biquad_sc XP XN YP YN V1P V1N G1A G1B G2A G2B VCM INT_RST P1 P1B P1E P1EB
+ P2 P2B P2E P2EB VDDA VSS

* reset phase complement (kit devices, minimum size: four switch gates)
XMRP RSTB INT_RST VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRN RSTB INT_RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* ---- side a --------------------------------------------------------------------------------
XCI1A G1A  V1P  kazeli_c8
XCI2A G2A  YP   kazeli_c8
* K1: delayed, cross-coupled (XN onto side a): -K1 X(n-1)
XK1A  K1AT K1AB kazeli_c6
XS1A1 K1AB XN   P2  P2B  VDDA VSS kazeli_tg
XS1A2 K1AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS1A3 K1AT VCM  P2E P2EB VDDA VSS kazeli_tg
XS1A4 K1AT G1A  P1E P1EB VDDA VSS kazeli_tg
* K4: delayed, cross-coupled (YN onto side a): -K4 Y(n-1)
XK4A  K4AT K4AB kazeli_c6
XS4A1 K4AB YN   P2  P2B  VDDA VSS kazeli_tg
XS4A2 K4AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS4A3 K4AT VCM  P2E P2EB VDDA VSS kazeli_tg
XS4A4 K4AT G1A  P1E P1EB VDDA VSS kazeli_tg
* K5: delay-free, cross-coupled (V1N onto side a): +K5 V1(n)
XK5A  K5AT K5AB kazeli_c6
XS5A1 K5AB V1N  P2  P2B  VDDA VSS kazeli_tg
XS5A2 K5AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS5A3 K5AT G2A  P2E P2EB VDDA VSS kazeli_tg
XS5A4 K5AT VCM  P1E P1EB VDDA VSS kazeli_tg
* K6: damping, delay-free from the own output: -K6 Y(n)
XK6A  K6AT K6AB kazeli_c7
XS6A1 K6AB YP   P2  P2B  VDDA VSS kazeli_tg
XS6A2 K6AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS6A3 K6AT G2A  P2E P2EB VDDA VSS kazeli_tg
XS6A4 K6AT VCM  P1E P1EB VDDA VSS kazeli_tg
* K3: delayed, direct (XP onto side a): +K3 X(n-1)
XK3A  K3AT K3AB kazeli_c1
XS3A1 K3AB XP   P2  P2B  VDDA VSS kazeli_tg
XS3A2 K3AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS3A3 K3AT VCM  P2E P2EB VDDA VSS kazeli_tg
XS3A4 K3AT G2A  P1E P1EB VDDA VSS kazeli_tg
* integrator resets
XSR1A G1A  V1P  INT_RST RSTB VDDA VSS kazeli_tg
XSR2A G2A  YP   INT_RST RSTB VDDA VSS kazeli_tg

* ---- side b --------------------------------------------------------------------------------
XCI1B G1B  V1N  kazeli_c8
XCI2B G2B  YN   kazeli_c8
XK1B  K1BT K1BB kazeli_c6
XS1B1 K1BB XP   P2  P2B  VDDA VSS kazeli_tg
XS1B2 K1BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS1B3 K1BT VCM  P2E P2EB VDDA VSS kazeli_tg
XS1B4 K1BT G1B  P1E P1EB VDDA VSS kazeli_tg
XK4B  K4BT K4BB kazeli_c6
XS4B1 K4BB YP   P2  P2B  VDDA VSS kazeli_tg
XS4B2 K4BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS4B3 K4BT VCM  P2E P2EB VDDA VSS kazeli_tg
XS4B4 K4BT G1B  P1E P1EB VDDA VSS kazeli_tg
XK5B  K5BT K5BB kazeli_c6
XS5B1 K5BB V1P  P2  P2B  VDDA VSS kazeli_tg
XS5B2 K5BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS5B3 K5BT G2B  P2E P2EB VDDA VSS kazeli_tg
XS5B4 K5BT VCM  P1E P1EB VDDA VSS kazeli_tg
XK6B  K6BT K6BB kazeli_c7
XS6B1 K6BB YN   P2  P2B  VDDA VSS kazeli_tg
XS6B2 K6BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS6B3 K6BT G2B  P2E P2EB VDDA VSS kazeli_tg
XS6B4 K6BT VCM  P1E P1EB VDDA VSS kazeli_tg
XK3B  K3BT K3BB kazeli_c1
XS3B1 K3BB XN   P2  P2B  VDDA VSS kazeli_tg
XS3B2 K3BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS3B3 K3BT VCM  P2E P2EB VDDA VSS kazeli_tg
XS3B4 K3BT G2B  P1E P1EB VDDA VSS kazeli_tg
XSR1B G1B  V1N  INT_RST RSTB VDDA VSS kazeli_tg
XSR2B G2B  YN   INT_RST RSTB VDDA VSS kazeli_tg

.ends kazeli_biquad_sc
