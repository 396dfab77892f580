.subckt shrike_bias VDD VSS EN ENB IB
* junctions as drawn: 0.29 um strips, a strip between two fingers shared between them

* enable inverter
* pmos twice as wide, gate loads only
XMINP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* beta multiplier, K = 4
* Standard vt, because an lvt 16/2 with its gate at VDD leaks 29 nA at ff_hot. W/L 8 puts MN1's
* Vds (0.26 V over Vdsat at ss_cold, the tightest) within 0.1 V of MNO's, so MNO copies I_B
* within 0.5 %. L 2 for output resistance.
XMP1  PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* separate copies for matching, n-well on RS against body effect
XMP2A ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMP2B ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMP2C ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMP2D ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87

* 11.4 kohm at tt with the heads
* l sets I_B = 10 uA at tt. I_B goes as 1/(mu_p R^2), from 6.5 uA at ss_cold to 15.2 uA at
* ss_hot. 1.41 um wide for matching and a small head share, in two segments to fold.
XR1 VDD RM VSS sky130_fd_pr__res_high_po_1p41 l=23.5
XR2 RM  RS VSS sky130_fd_pr__res_high_po_1p41 l=23.5

* nmos mirror, 1:1
* L 4 for matching and output resistance, since MNO's Vds is up to 0.4 V off MN2's. Vdsat is
* 0.19 V at ss_hot, and MNO keeps 0.31 V over it with the MPB load at ss_cold.
XMN1 PG ND VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMN2 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNO IB ND VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* start-up
* the only standing current, 0.54 uA at tt and 0.30 to 0.96 uA over the corners
XMDP S VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half of MN2, at least 5 x MDP, so S sits within 20 mV of VSS while I_B flows
XMDN S ND VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pulls PG well under VDD - |Vtp| while S is high, leaks under 0.1 nA once S is low
XMSU PG S SE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMSE SE EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29

* disable
XMPEN PG EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN ND ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends shrike_bias
