* ==============================================================================================
* kazeli_loads.spice     estimated wire loads of the biquad network
* ==============================================================================================
*
* The drawn core is simulated from its extraction. Where a bench still needs the biquad's
* switched-capacitor network as a schematic (the stability bench breaks each loop between the
* network and its OTA, which the flat extraction does not keep), it takes this loaded variant:
* the device-only network with estimated loads on its ports. The per-plate loads of the first
* cut (5 fF a switch-to-plate strap, 4 fF a unit's bottom plate) are lumped on the node that
* drives the plate when its switch is closed, which loads each loop at least as much as it is
* in either phase.

.include kazeli_caps.spice
.include kazeli_biquad_sc.spice

.subckt kazeli_biquad_sc_loaded XP XN YP YN V1P V1N G1A G1B G2A G2B VCM INT_RST P1 P1B P1E
+ P1EB P2 P2B P2E P2EB VDDA VSS
XSC XP XN YP YN V1P V1N G1A G1B G2A G2B VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VDDA VSS
+ kazeli_biquad_sc

* ---- loads ---------------------------------------------------------------------------------
*             node  ground  value   estimate
CWG1A         G1A   VSS     30f     $ 20 fF wire, K1 and K4 top straps
CWG1B         G1B   VSS     30f
CWG2A         G2A   VSS     35f     $ 20 fF wire, K3, K5 and K6 top straps
CWG2B         G2B   VSS     35f
CWV1P         V1P   VSS     69f     $ 40 fF across the array, K5 bottom plates and strap
CWV1N         V1N   VSS     69f
CWYP          YP    VSS     122f    $ 60 fF to the pins, K4 and K6 bottom plates and straps
CWYN          YN    VSS     122f
CWXP          XP    VSS     38f     $ K1 and K3 bottom plates and straps
CWXN          XN    VSS     38f
.ends kazeli_biquad_sc_loaded
