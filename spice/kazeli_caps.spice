* Kazeli unit-capacitor arrays.
*
* The design's technique: every capacitor of the filter is a whole number of one unit,
* Cu = 0.125 CI. One unit is one cap_mim_m3_1 instance of W = L = 9.85 um: 2 fF/um2 on
* (W+0.15) x (L+0.15) = 200 fF. Each unit is its own instance (never m= copies, which share
* one mismatch draw), so an N-unit capacitor below is N instances in parallel.
*
* Plate orientation: T is c0, the MIM top plate, and faces the virtual ground; B is c1, the
* bottom plate (metal 3), on the driven side. The kit's model has no bottom-plate parasitic:
* each unit adds it here as an estimated wire load, 4 fF from B to VSS (about 2% of the unit:
* metal 3 over field oxide under the 10 x 10 um plate, plus its strap).

.subckt kazeli_cu T B VSS
XC T B sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
Cbp B VSS 4f
.ends kazeli_cu

* K3 of the biquad (1 unit)
.subckt kazeli_c1 T B VSS
XU1 T B VSS kazeli_cu
.ends kazeli_c1

* K1 of the first-order section (4 units)
.subckt kazeli_c4 T B VSS
XU1 T B VSS kazeli_cu
XU2 T B VSS kazeli_cu
XU3 T B VSS kazeli_cu
XU4 T B VSS kazeli_cu
.ends kazeli_c4

* K1, K4 and K5 of the biquad (6 units)
.subckt kazeli_c6 T B VSS
XU1 T B VSS kazeli_cu
XU2 T B VSS kazeli_cu
XU3 T B VSS kazeli_cu
XU4 T B VSS kazeli_cu
XU5 T B VSS kazeli_cu
XU6 T B VSS kazeli_cu
.ends kazeli_c6

* K6 of the biquad (7 units)
.subckt kazeli_c7 T B VSS
XU1 T B VSS kazeli_cu
XU2 T B VSS kazeli_cu
XU3 T B VSS kazeli_cu
XU4 T B VSS kazeli_cu
XU5 T B VSS kazeli_cu
XU6 T B VSS kazeli_cu
XU7 T B VSS kazeli_cu
.ends kazeli_c7

* Every integrating capacitor CI, and K2, K3 of the first-order section (8 units)
.subckt kazeli_c8 T B VSS
XU1 T B VSS kazeli_cu
XU2 T B VSS kazeli_cu
XU3 T B VSS kazeli_cu
XU4 T B VSS kazeli_cu
XU5 T B VSS kazeli_cu
XU6 T B VSS kazeli_cu
XU7 T B VSS kazeli_cu
XU8 T B VSS kazeli_cu
.ends kazeli_c8
