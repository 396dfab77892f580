* shrike_replica_ab: gate bias VZ of the class-AB variant's nulling device
* M6c copies M6, so the stack M6r + Mzr carries M6's current over 42 at M6's density, load or
* no load: R sits on X and Mz's Vgs is Mzr's. A replica on I_B, as class A's, left X 14 to 38 mV
* under R, since I_q/I_B moves with the corner; a 1/24 copy of M7 (gate on P) tracked at no
* load, but when M6 sank the heavy load M7 backed off, VZ fell and R_Z rose (PM with 2 kohm
* 44 deg at ss_cold).
.subckt shrike_replica_ab VDD VSS X VZ ENB

* copy of M6 in one of its fingers, cascoded
* MCS holds M6c's drain near Vgs6, as M6's is in the follower: without it the copy ran 3 to 8 %
* high and R_Z (gm6 + gm7) spread twice as far
XMCS A VZ C VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6C C X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos mirror into the stack
* lvt for a low Vsg, so that MCS keeps its Vds at ss_hot and 1.62 V (standard Vt left it 8 mV)
XMPA A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPZ VZ A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M6r and Mzr at M6's current density, each one of M6's fingers
* Mzr's body is its source R, in its own isolated p-well.
XMZR VZ VZ R R sky130_fd_pr__nfet_01v8_lvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6R R R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VZ to VSS when disabled
XMZD VZ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_replica_ab
