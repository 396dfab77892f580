.subckt shrike_bias VDD VSS EN ENB IB
* one finger a device, ad = as = 0.29 W and pd = ps = 2 W + 0.58

* enable inverter
* pmos twice as wide, gate loads only
XMINP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier, K = 4
* Standard vt, because an lvt 16/2 with its gate at VDD leaks 29 nA at ff_hot. W/L 8 puts MN1's
* Vds (0.26 V over Vdsat at ss_cold, the tightest) within 0.1 V of MNO's, so MNO copies I_B
* within 0.5 %. L 2 for output resistance.
XMP1  PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* separate copies for matching, n-well on RS against body effect
XMP2A ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2B ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2C ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2D ND PG RS RS sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 11.4 kohm at tt with the heads
* l sets I_B = 10 uA at tt. I_B goes as 1/(mu_p R^2), from 6.5 uA at ss_cold to 15.2 uA at
* ss_hot. 1.41 um wide for matching and a small head share, in two segments to fold.
XR1 VDD RM VSS sky130_fd_pr__res_high_po_1p41 l=23.5
XR2 RM  RS VSS sky130_fd_pr__res_high_po_1p41 l=23.5

* nmos mirror, 1:1
* L 4 for matching and output resistance, since MNO's Vds is up to 0.4 V off MN2's. Vdsat is
* 0.19 V at ss_hot, and MNO keeps 0.31 V over it with the MPB load at ss_cold.
XMN1 PG ND VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNO IB ND VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* the only standing current, 0.54 uA at tt and 0.30 to 0.96 uA over the corners
XMDP S VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half of MN2, at least 5 x MDP, so S sits within 20 mV of VSS while I_B flows
XMDN S ND VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pulls PG well under VDD - |Vtp| while S is high, leaks under 0.1 nA once S is low
XMSU PG S SE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE SE EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable
XMPEN PG EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN ND ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* 0.4 fF/um with the couplings to neighbouring wires, as on the drawn core's nets
* ~100 um of met1, pmos gates down to MN1, MSU and MPEN
CWPG PG VSS 40f
* ~110 um of met1, MP2 drains down to the nmos gates and MNEN
CWND ND VSS 44f
* ~60 um of met1, MP2 sources to the resistor
CWRS RS VSS 24f
* ~10 um of met1 at the fold
CWRM RM VSS 4f
* ~40 um of met1, MDP's drain past its 20 um gate to MDN and MSU
CWS S VSS 16f
* ~150 um of met2 to MEN and MPB in the core
CWIB IB VSS 60f
* ~250 um of met2 from the pin to the inverter, MSE, MPEN and the core's switches
CWEN EN VSS 100f
* ~250 um of met2 to MNEN and the core's pull-downs
CWENB ENB VSS 100f
* The MP2 n-well (~300 um2 at ~0.12 fF/um2) loads RS as well, because the kit models no well
* junction.
CNWELL RS VSS 36f

.ends shrike_bias
