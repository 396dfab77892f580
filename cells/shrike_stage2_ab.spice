* shrike_stage2_ab: class-AB second stage of shrike-amp, for resistive loads
* M6 sinks and M7 sources; the floating control MABn || MABp between their gates X and P holds
* Vgs6 + Vsg7 near its quiescent sum, so that one side turns down as the other drives. Two
* translinear loops from I_B set the quiescent current I_q of M6 and M7, whatever VDD is:
*   Vgs(MBN1) + Vgs(MBN2) = Vgs6 + Vgs(MABn)    and    Vsg(MBP1) + Vsg(MBP2) = Vsg7 + Vsg(MABp)
* Each loop pairs devices of one type and L, so I_q follows I_B over the corners. I_q settles
* between the two loops' aims, at 146 uA at tt with the NMOS loop leading (MABn takes about
* three quarters of I_AB). A stronger NMOS lead raises I_q at ss_cold but starves M7 at ff_hot,
* where THD then rises; MBN1 and MBP1 are set where the two corners' THD meet.
.subckt shrike_stage2_ab VDD VSS X OUT PB VZ EN ENB

* output pair, I_q 146 uA at tt
* L 0.8 and W/L 262 put X, Vgs6, on the mirror's D1 at tt (within 5 mV) with class A's mirror;
* at L 1 the same balance needed W 240 and more gate on X. Its gate, 0.8 pF, is most of C_X,
* whose pole with R_Z limits the phase margin at the corners where UGB is highest.
XM6 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=210 l=0.8 ad=60.9 as=60.9 pd=420.58 ps=420.58 nf=42
* L 1.5 for the gain with 2 pF (about 2 dB more than at L 1); its gate, 2.5 pF at tt, is most
* of P's load and puts the pole at P under UGB at the high-UGB corners, which narrows the PM
* spread
XM7 OUT P VS7 VDD sky130_fd_pr__pfet_01v8_lvt w=432 l=1.5 ad=125.28 as=125.28 pd=864.58 ps=864.58 nf=48

* floating class-AB control, I_AB = I_B from M10
* MABn twice MBN2, L 1 as MBN2
XMABN P VBN X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MABp 4 x MBP2, in its own n-well on its source P, so that no body effect raises its Vsg;
* W 216 at L 0.75 for a low Vsg, which is VBP's headroom at sf, -40 C, 1.62 V
XMABP X VBP P P sky130_fd_pr__pfet_01v8_lvt w=216 l=0.75 ad=62.64 as=62.64 pd=432.58 ps=432.58 nf=24

* I_AB into P and out of X
* copies of MPB and MNB at I_B; T5 of the review keeps I_AB at I_B, since the pole at P falls
* with it
XM10 P PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4
XM11 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4

* nmos bias line NB, I_B/4
* MPN a quarter of MPB; MNB at L 8 so that M11's gds loads X little
XMPN NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBN stack: Vgs of an M6 copy and of an MABn copy, I_B/4 from PB
XMPV VBN PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MBN2 half MABn's W; at W 2 its narrow-width Vt lifts I_q at ss_cold (0.58 of tt, against
* 0.54 with MBN2 at W 8 and I_B)
XMBN2 VBN VBN VBM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBN1 at M6's L; W 2.85 puts THD at ss_cold and ff_hot level on the extracted core, whose
* one-finger devices carry about 5 % less than the schematic's nf ones at the same Vgs
XMBN1 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.85 l=0.8 ad=0.8265 as=0.8265 pd=6.28 ps=6.28

* VBP stack: Vsg of an M7 copy and of an MABp copy, I_B/8 into MNV
* MBP1 at M7's L; W 7 sets the PMOS loop's aim where THD at ss_cold and ff_hot meet
XMBP1 VBQ VBQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* MBP2 = MABp/4; n-well on its source VBQ
XMBP2 VBP VBP VBQ VBQ sky130_fd_pr__pfet_01v8_lvt w=54 l=0.75 ad=15.66 as=15.66 pd=108.58 ps=108.58 nf=6
* half of MNB at its L, so I_B/8
XMNV VBP NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pole at P
* 3 pF from P to VDD slows M7's share of the output gm above about 5 MHz. The loop then crosses
* over on gm6 at the corners of highest UGB, which narrows the PM spread; the top plate on P and
* the bottom plate on VDD keep P, and M7's Vsg, with the supply.
XCP P VDD sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* miller capacitor and nulling device, as in class A
* Cc 2.18 pF at 2 fF/um2, bottom plate on OUT; UGB with 2 kohm as well is least at ss_cold
XCC Y OUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* Mz in triode, gate from the replica, body on its source X in an isolated p-well, in M6's
* 5 um fingers. R_Z (gm6 + gm7) 3.85 at tt, against the aim 3.91: the cancellation value
* 1 + (CL + C_X)/Cc + C_X CL/Cc^2 = 3.40 at tt (C_X 1.26 pF, CL 2.55 pF, Cc 2.20 pF) with class
* A's 15 % lead.
XMZ Y VZ X X sky130_fd_pr__nfet_01v8_lvt w=85 l=0.8 ad=24.65 as=24.65 pd=170.58 ps=170.58 nf=17

* disable: M7's source cut; P, VBN, NB and OUT down, VBP up
* With P and VBP up and no M7S, the plan of design review V3, the supply took 3.1 uA at ff_hot
* with EN low: the lvt M7 and MABp leak at Vsg 0. M7S, a standard-Vt device in series with M7,
* cuts its source; W 200 at L 0.3 drops under 20 mV at 0.5 mA.
XM7S VS7 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58 nf=20
* P to VSS: with M7S open M7 conducts nothing whatever P is, and MABp, its source P at VSS,
* none. The others move gate charge only.
XMPPD P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPVU VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNVD VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBD NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_stage2_ab
