* ==============================================================================================
* kazeli_caps.spice      unit-capacitor arrays of the biquad core
* ==============================================================================================
*
* Every capacitor is a whole number of one unit, Cu = 0.125 CI: one cap_mim_m3_1 of
* W = L = 9.85 um, 2 fF/um2 on 10.0 x 10.0 um = 200 fF. One instance a unit (never m= copies,
* which share one mismatch draw). T is c0, the top plate, towards the virtual ground; B is c1,
* the bottom plate (metal 3), on the driven side. Device-only: the drawn core takes its
* bottom-plate parasitic from extraction.

.subckt kazeli_cu T B
XC T B sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
.ends kazeli_cu

* K3
.subckt kazeli_c1 T B
XU1 T B kazeli_cu
.ends kazeli_c1

* K1, K4, K5
.subckt kazeli_c6 T B
XU1 T B kazeli_cu
XU2 T B kazeli_cu
XU3 T B kazeli_cu
XU4 T B kazeli_cu
XU5 T B kazeli_cu
XU6 T B kazeli_cu
.ends kazeli_c6

* K6
.subckt kazeli_c7 T B
XU1 T B kazeli_cu
XU2 T B kazeli_cu
XU3 T B kazeli_cu
XU4 T B kazeli_cu
XU5 T B kazeli_cu
XU6 T B kazeli_cu
XU7 T B kazeli_cu
.ends kazeli_c7

* every integrating capacitor CI
.subckt kazeli_c8 T B
XU1 T B kazeli_cu
XU2 T B kazeli_cu
XU3 T B kazeli_cu
XU4 T B kazeli_cu
XU5 T B kazeli_cu
XU6 T B kazeli_cu
XU7 T B kazeli_cu
XU8 T B kazeli_cu
.ends kazeli_c8
