* shrike_stage2: second stage of shrike-amp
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

* nulling device, triode at Vds 0, gate from the replica
* R_Z gm6 = (W/L)6/(n (W/L)z) = 165/48.1 over n, 3.2 to 3.6 over the corners. The zero sits on
* the output pole at 1 + (CL + C_X)/Cc + C_X CL/Cc^2 = 2.9 (C_X 1.0 pF and CL 2.36 pF on the
* drawn core); one finger fewer than that puts it 15 % under the pole, whose lead covers the
* divider's pole at gain 2. Body on X, its source, in an isolated p-well, as Mzr has its body on
* its source. M6's finger width.
XMZ Y VZ X X sky130_fd_pr__nfet_01v8_lvt w=48.125 l=1 ad=13.9562 as=13.9562 pd=96.83 ps=96.83 nf=7

* OUT to VSS when disabled
XMOD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_stage2
