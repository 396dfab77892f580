* shrike_stage2: second stage of shrike-amp with a fixed-gate nulling device (make baseline)
.subckt shrike_stage2 VDD VSS X OUT PB VZ ENB

* load, 12 x I_B = 120 uA at tt; L 2 so that M6 sets the stage's gain
XM7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58 nf=24

* common source
* gm6 2.3 mS at tt (gm/Id 19). L 0.8 with W/L 187 keeps Vgs6, and with it X, low enough that the
* input pair stays saturated at INP 0.15 V and 1.62 V. Its gate (0.57 pF) is most of C_X.
XM6 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.8 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=24

* miller capacitor, 1.09 pF at 2 fF/um2; top plate on OUT
* 1.09 rather than 1 pF lowers UGB most where it is highest, which narrows the phase-margin
* spread over the corners.
XCC OUT Y sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* nulling device, triode at Vds 0, gate on VDD
* W 3.58 at L 1.5 gives 1/gds 1.974 kohm in the unity-gain follower at tt, 1.8 V, 27 C, the
* product's R_Z there (1.973 kohm, R_Z gm6 4.52). VZ stays a port and the replica stays in
* the core, so the rest of the circuit and its current are the product's. Body on X, its
* source, in an isolated p-well as in the product.
XMZ Y VDD X X sky130_fd_pr__nfet_01v8_lvt w=3.58 l=1.5 ad=1.038 as=1.038 pd=7.74 ps=7.74 nf=1

* OUT to VSS when disabled
XMOD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_stage2
