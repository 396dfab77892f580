* shrike_replica: gate bias VZ of the nulling device
.subckt shrike_replica VDD VSS PB VZ ENB

* source, a copy of MPB; VDD - VZ keeps 0.4 V over its Vsd,sat at ss_hot
XM9 VZ PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2

* M6r and Mzr at M6's current density
* (W/L)6 x I9/I6 = 187.5/12 = 15.6 at M6's L, so Vgs6r = Vgs6 and Mzr's Vgs is Mz's in any
* inversion. M6r is drawn in M6's 6.25 um fingers and Mzr in Mz's 4.15 um fingers, so that
* each pair shares its width effects. Mzr's body is its source R, in its own isolated p-well.
XMZR VZ VZ R R sky130_fd_pr__nfet_01v8_lvt w=12.45 l=0.8 ad=3.6105 as=3.6105 pd=25.48 ps=25.48 nf=3
XM6R R R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.8 ad=3.625 as=3.625 pd=25.58 ps=25.58 nf=2

* VZ to VSS when disabled
XMZD VZ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_replica
