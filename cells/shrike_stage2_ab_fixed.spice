* shrike_stage2_ab: class-AB second stage of shrike-amp with a fixed-gate nulling device
* (make baseline VARIANT=ab)
* M6 sinks and M7 sources; the floating control MABn || MABp between their gates X and P holds
* Vgs6 + Vsg7 near its quiescent sum, so that one side turns down as the other drives. Two
* translinear loops from I_B set the quiescent current I_q of M6 and M7, whatever VDD is:
*   Vgs(MBN1) + Vgs(MBN2) = Vgs6 + Vgs(MABn)    and    Vsg(MBP1) + Vsg(MBP2) = Vsg7 + Vsg(MABp)
* Each loop pairs devices of one type and L, so I_q follows I_B over the corners. With MABn and
* MABp each at its copy's density the NMOS loop would give I_q = 220 uA and the PMOS loop
* 112.5 uA; I_q settles between, at 147 uA at tt, where MABn takes 7.2 uA of I_AB and MABp 2.7.
* Equal aims left I_q at ss_cold at 0.50 of its tt value, the bound; with the NMOS loop
* leading it is 0.54.
.subckt shrike_stage2_ab VDD VSS X OUT PB VZ EN ENB

* output pair, I_q 147 uA at tt
* W/L 330 at L 1 (0.45 uA/um): gm6 3.0 mS, and a low Vgs6 so that X, the pair's drain, stays
* low while M6 sinks the 2 kohm load's peak; the input pair then keeps 0.1 V over Vsd,sat at
* the sine's low peak at ff_hot. A denser M6 (W 82.5, 165) left THD at -49 and -63 dB there.
* Its gate, about 2 pF, is most of C_X.
XM6 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=330 l=1 ad=95.7 as=95.7 pd=660.58 ps=660.58 nf=48
* L 1 for the gain with 2 pF (L 0.75 gave 2 dB less); W 288 for gm7 1.7 mS, which with 2 kohm
* raises A2 (THD at ss_cold 0.3 dB lower than at W 216), and for a low Vsg7, VBP's headroom
XM7 OUT P VS7 VDD sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58 nf=32

* floating class-AB control, I_AB = I_B from M10
* MABn a half of MBN2, L 1 as MBN2
XMABN P VBN X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MABp 4 x MBP2, in its own n-well on its source P, so that no body effect raises its Vsg;
* W 108 at L 0.75 for a low Vsg, which is VBP's headroom (W 36 with I_B/4 in the stack left
* VBP at 0.13 V at sf, -40 C, 1.62 V; W 108 with I_B/8, 0.22 V); P - X keeps 0.34 V at ss_cold
XMABP X VBP P P sky130_fd_pr__pfet_01v8_lvt w=108 l=0.75 ad=31.32 as=31.32 pd=216.58 ps=216.58 nf=12

* I_AB into P and out of X
* copies of MPB and MNB at I_B: a larger I_AB loads X with their gds (at 4 x I_B the open-loop
* gain with 10 kohm was about 2.5 dB lower); with I_AB = I_B the follower still slews at 9 V/us
* at ss_cold
XM10 P PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2
XM11 X NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4

* nmos bias line NB, I_B
* MPN a copy of MPB; MNB at L 8 so that M11's gds loads X little
XMPN NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4

* VBN stack: Vgs of an M6 copy and of an MABn copy, I_B from PB
XMPV VBN PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2
* MBN2 at 10 uA, twice MABn's W
XMBN2 VBN VBN VBM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MBN1 = M6/22, so that this loop aims at 22 x I_B
XMBN1 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=4

* VBP stack: Vsg of an M7 copy and of an MABp copy, I_B/8 into MNV
* At I_B/8 both Vsg's are low, so VBP keeps 0.33 V at ss_cold and 1.62 V (0.25 V over MNV's
* Vds,sat); at I_B/2, with MABp at W 36, it kept 0.09 V over.
* MBP1 = M7/90, so that this loop aims at 90 x I_B/8
XMBP1 VBQ VBQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* MBP2 = MABp/4; n-well on its source VBQ
XMBP2 VBP VBP VBQ VBQ sky130_fd_pr__pfet_01v8_lvt w=27 l=0.75 ad=7.83 as=7.83 pd=54.58 ps=54.58 nf=3
* an eighth of MNB at its L, so I_B/8
XMNV VBP NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* miller capacitor and nulling device, as in class A
* Cc 1.9 pF at 2 fF/um2, bottom plate on OUT. With 2 kohm as well the stage's gain falls to
* about 10 and C_X / A2 adds to Cc, so UGB is least there: 11.7 MHz at ss_cold. PM with 2 pF
* alone 62.3 deg at ss_hot, the least.
XCC Y OUT sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* Mz in triode at Vds 0, gate on VDD, body on its source X in an isolated p-well.
* W 3.68 at L 1 gives gds 0.781 mS in the unity-gain follower at INP 0.5 V at tt, 1.8 V,
* 27 C, the product's Mz there, so R_Z (gm6 + gm7) is the product's 6.01 (signoff sim of a
* probe of that follower, schematic, commit 9f1784c). VZ stays a port and the replica stays in
* the core, so the rest of the circuit and its current are the product's.
XMZ Y VDD X X sky130_fd_pr__nfet_01v8_lvt w=3.68 l=1 ad=1.0672 as=1.0672 pd=7.94 ps=7.94

* disable: M7's source cut; P, VBN, NB and OUT down, VBP up
* With P and VBP up and no M7S, the plan of design review V3, the supply took 3.1 uA at ff_hot
* with EN low: the lvt M7 and MABp leak at Vsg 0. M7S, a standard-Vt device in series with M7,
* cuts its source; W 200 at L 0.3 drops under 20 mV at 0.5 mA.
XM7S VS7 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58 nf=20
* P to VSS: with M7S open M7 conducts nothing whatever P is, and MABp, its source P at VSS,
* none: 7 nA in all at ff_hot, where M7S with P at VDD left 1.35 uA. The others move gate
* charge only.
XMPPD P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPVU VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNVD VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBD NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, undrawn: the drawn class-A core's extracted nets (OUT 258 fF, X 115,
* Y 91, PB 201, VZ 49) scaled by the wider devices that they reach here
CWOUT OUT VSS 300f
CWX X VSS 180f
CWP P VSS 150f
CWY Y VSS 91f
CWVS7 VS7 VSS 60f
CWVBN VBN VSS 15f
CWVBP VBP VSS 15f
CWNB NB VSS 20f
.ends shrike_stage2_ab
