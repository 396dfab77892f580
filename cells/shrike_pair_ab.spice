* shrike_pair_ab: first stage of the class-AB variant
* shrike_pair's devices, in a cell of the variant's own
.subckt shrike_pair_ab VDD VSS INP INN X PB IB EN ENB

* pmos bias, all pfet_01v8 sources at L 2 and 4 um per uA
* MPB takes I_B (10 uA at tt, 6.5 to 15 uA over the corners) through MEN
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4
* tail at 4 x I_B, for gm1 and with it the input noise; MPB's density, so its Vsd,sat and the
* top of the input range are those of a 2 x I_B tail
XM5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=16

* input pair, n-well on VDD
* gm1 240 uS at tt (gm/Id 12) sets UGB with Cc and the input noise with gm3/gm1. W/L 40 holds the
* density of the former 2 x I_B pair, so Vsg and the top of the input range stay. L 1.65 trades
* gds2 (DC gain) against the gate capacitance on INN, whose pole with R1 || R2 sets the gain-2
* phase margin. The well on VDD adds body effect at low INP, which keeps the pair saturated
* lower in the range.
XM1 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=1.65 ad=19.14 as=19.14 pd=132.58 ps=132.58 nf=16
XM2 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=1.65 ad=19.14 as=19.14 pd=132.58 ps=132.58 nf=16

* mirror load
* W/L 18.6 at L 2.5 and 2 x I_B gives Vgs3 = Vgs6, so D1 sits on X and the halves stay balanced
* where the pair first leaves saturation (fs, 125 C, 1.62 V, INP 0.15 V). L 2.5 for gain.
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=46.4 l=2.5 ad=13.456 as=13.456 pd=93.38 ps=93.38 nf=16
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=46.4 l=2.5 ad=13.456 as=13.456 pd=93.38 ps=93.38 nf=16

* enable switches
* MEN drops under 20 mV at 15 uA; the others move gate charge only
XMEN PB EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBU PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1D D1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXD X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_pair_ab
