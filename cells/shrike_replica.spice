* shrike_replica: gate bias VZ of the nulling device
.subckt shrike_replica VDD VSS PB VZ ENB

* source, a copy of MPB; VDD - VZ keeps 0.4 V over its Vsd,sat at ss_hot
XM9 VZ PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2

* M6r and Mzr at M6's current density
* (W/L)6 x I9/I6 = 165/12 = 13.75 at M6's L, so Vgs6r = Vgs6 and Mzr's Vgs is Mz's in any
* inversion. Both are drawn in M6's 6.875 um fingers, as Mz is, so that they share its width
* effects. Mzr's body is its source R, in its own isolated p-well.
XMZR VZ VZ R R sky130_fd_pr__nfet_01v8_lvt w=13.75 l=1 ad=3.9875 as=3.9875 pd=28.08 ps=28.08 nf=2
XM6R R R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.75 l=1 ad=3.9875 as=3.9875 pd=28.08 ps=28.08 nf=2

* VZ to VSS when disabled
XMZD VZ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_replica
