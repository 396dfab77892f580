* shrike_stage2: second stage of shrike-amp with a fixed-gate nulling device (make baseline)
.subckt shrike_stage2 VDD VSS X OUT PB VZ ENB

* load, 12 x I_B = 120 uA at tt; L 2 so that M6 sets the stage's gain
XM7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58 nf=24

* common source
* gm6 2.3 mS at tt (gm/Id 19). W/L 165 keeps Vgs6, and with it X, low enough that the input
* pair stays saturated at INP 0.15 V and 1.62 V. L 1 rather than 0.8 for its gds, which sets
* the second stage's gain. Its gate (0.72 pF) is most of C_X.
XM6 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=165 l=1 ad=47.85 as=47.85 pd=330.58 ps=330.58 nf=24

* miller capacitor, 2.31 pF at 2 fF/um2; bottom plate on OUT
* About twice the former Cc for twice gm1, so UGB holds, and 3 % more than that for the gain-2
* phase margin at ss_hot. The MIM lies over the device rows, so its bottom plate (met3), with
* the larger parasitic, goes on OUT, where it adds to the load, and not on Y.
XCC Y OUT sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* nulling device, triode at Vds 0, gate on VDD
* W 4.61 at L 1.5 gives 1/gds 1.46 kohm in the unity-gain follower at tt, 1.8 V, 27 C, the
* product's R_Z there (R_Z gm6 3.35). VZ stays a port and the replica stays in the core, so the
* rest of the circuit and its current are the product's. Body on X, its source, in an isolated
* p-well as in the product.
XMZ Y VDD X X sky130_fd_pr__nfet_01v8_lvt w=4.61 l=1.5 ad=1.3369 as=1.3369 pd=9.8 ps=9.8 nf=1

* OUT to VSS when disabled
XMOD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_stage2
