* ==============================================================================================
* kazeli_sec1.spice      first-order bilinear section, schematic
* ==============================================================================================
*
*   (1+K3) x(n) - x(n-1) = -(K1+K2) u(n) + K1 u(n-1)
*   K1 = 0.5 (4 units, unswitched), K2 = -1 (8 units, switched delay-free, sign by
*   cross-coupling), K3 = 1 (8 units, damping); CI = 8 units.  DC gain +1, zero at Nyquist.
*   28 units a side, 56 in all; the unit is 200 fF.
*
* Phases (sample n is taken at the end of P2 of period n; P1 while CLK is high, P2 while low):
*   P1: holds (the unswitched K1 follows the input); K2 and K3 have both plates at VCM.
*   P2: K2 takes u(n) onto the virtual ground (cross-coupled: INN into side a), K3 takes
*       x(n) (damping). The virtual-ground side of each switched capacitor opens on P2E,
*       about 1 ns before its driven side (bottom-plate sampling), so the charge is fixed
*       when P2E falls: the same instant at which the unswitched K1 reads u(n).
*   INT_RST high: CI shorted, the OTA a follower at VCM.
*
* Side a: virtual ground GA (OTA VINN), CI from GA to XP.  Side b mirrors it: GB (VINP) to XN.
* Capacitor ports: T (top plate, c0) towards the virtual ground, B (bottom plate) driven.
* Every switch is kazeli_tg (A B P PB VDDA VSS).

* The section is its OTA and its switched-capacitor network kazeli_sec1_sc. The network is a
* subcircuit of its own, with the virtual grounds GA, GB as ports, so that the stability bench
* can break each loop at the OTA's input gates (benches/stability.sp).

.subckt kazeli_sec1 INP INN XP XN VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB
+ VBN VBP VCN VCP VDDA VSS
XSC INP INN XP XN GA GB VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA VSS kazeli_sec1_sc
* the section's OTA: V(XP)-V(XN) = A (V(GB)-V(GA)); its CMFB senses XP, XN
XOTA GB GA XP XN XP XN VCM VBN VBP VCN VCP VDDA VSS kazeli_ota
.ends kazeli_sec1

.subckt kazeli_sec1_sc INP INN XP XN GA GB VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA VSS

* reset phase complement, local to the section (kit inverter devices, minimum size: it drives
* two switch gates of about 40 fF)
XMRP RSTB INT_RST VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRN RSTB INT_RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* ---- side a ----
XCIA  GA  XP   VSS kazeli_sec1_c8
* K1, unswitched, direct: -K1 (u(n) - u(n-1))
XK1A  GA  INP  VSS kazeli_sec1_c4
* K2, delay-free, cross-coupled: +1 u(n)
XK2A  K2AT K2AB VSS kazeli_sec1_c8
XS2A1 K2AB INN  P2  P2B  VDDA VSS kazeli_tg
XS2A2 K2AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS2A3 K2AT GA   P2E P2EB VDDA VSS kazeli_tg
XS2A4 K2AT VCM  P1E P1EB VDDA VSS kazeli_tg
* K3, damping, delay-free from the own output: -K3 x(n)
XK3A  K3AT K3AB VSS kazeli_sec1_c8
XS3A1 K3AB XP   P2  P2B  VDDA VSS kazeli_tg
XS3A2 K3AB VCM  P1  P1B  VDDA VSS kazeli_tg
XS3A3 K3AT GA   P2E P2EB VDDA VSS kazeli_tg
XS3A4 K3AT VCM  P1E P1EB VDDA VSS kazeli_tg
* integrator reset
XSRA  GA  XP   INT_RST RSTB VDDA VSS kazeli_tg

* ---- side b ----
XCIB  GB  XN   VSS kazeli_sec1_c8
XK1B  GB  INN  VSS kazeli_sec1_c4
XK2B  K2BT K2BB VSS kazeli_sec1_c8
XS2B1 K2BB INP  P2  P2B  VDDA VSS kazeli_tg
XS2B2 K2BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS2B3 K2BT GB   P2E P2EB VDDA VSS kazeli_tg
XS2B4 K2BT VCM  P1E P1EB VDDA VSS kazeli_tg
XK3B  K3BT K3BB VSS kazeli_sec1_c8
XS3B1 K3BB XN   P2  P2B  VDDA VSS kazeli_tg
XS3B2 K3BB VCM  P1  P1B  VDDA VSS kazeli_tg
XS3B3 K3BT GB   P2E P2EB VDDA VSS kazeli_tg
XS3B4 K3BT VCM  P1E P1EB VDDA VSS kazeli_tg
XSRB  GB  XN   INT_RST RSTB VDDA VSS kazeli_tg

* ---- estimated wire loads (schematic only; a drawn block takes its own from extraction) ----
* virtual grounds: about 150 um of metal 2 from the array to the OTA input, 20 fF
CWGA GA VSS 20f
CWGB GB VSS 20f
* outputs: the OTA output across the array and to the next section, 40 fF
CWXP XP VSS 40f
CWXN XN VSS 40f
* switch-to-plate straps, 5 fF each
CWK2AT K2AT VSS 5f
CWK2AB K2AB VSS 5f
CWK3AT K3AT VSS 5f
CWK3AB K3AB VSS 5f
CWK2BT K2BT VSS 5f
CWK2BB K2BB VSS 5f
CWK3BT K3BT VSS 5f
CWK3BB K3BB VSS 5f
.ends kazeli_sec1_sc

* ---- unit arrays with estimated loads ------------------------------------------------------
* The section stays schematic: each unit carries its bottom-plate parasitic as an estimated
* wire load, 4 fF from B to VSS (metal 3 over field oxide under the plate, plus its strap),
* since the kit's MIM model has none. The drawn core's units (spice/kazeli_caps.spice) are
* device-only and take theirs from extraction.
.subckt kazeli_sec1_cu T B VSS
XC T B sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
Cbp B VSS 4f
.ends kazeli_sec1_cu

* K1 (4 units)
.subckt kazeli_sec1_c4 T B VSS
XU1 T B VSS kazeli_sec1_cu
XU2 T B VSS kazeli_sec1_cu
XU3 T B VSS kazeli_sec1_cu
XU4 T B VSS kazeli_sec1_cu
.ends kazeli_sec1_c4

* CI, K2 and K3 (8 units)
.subckt kazeli_sec1_c8 T B VSS
XU1 T B VSS kazeli_sec1_cu
XU2 T B VSS kazeli_sec1_cu
XU3 T B VSS kazeli_sec1_cu
XU4 T B VSS kazeli_sec1_cu
XU5 T B VSS kazeli_sec1_cu
XU6 T B VSS kazeli_sec1_cu
XU7 T B VSS kazeli_sec1_cu
XU8 T B VSS kazeli_sec1_cu
.ends kazeli_sec1_c8
