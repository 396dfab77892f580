* shrike_pair: first stage of shrike-amp
.subckt shrike_pair VDD VSS INP INN X PB IB EN ENB

* pmos bias, all pfet_01v8 sources at L 2 and 4 um per uA
* MPB takes I_B (10 uA at tt, 6.5 to 15 uA over the corners) through MEN
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2
* tail at 2 x I_B; 0.1 V over Vsd,sat up to INP 0.63 V at ss_cold
XM5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=4

* input pair, n-well on VDD
* gm1 125 uS at tt sets UGB with Cc; W L 80 um2 keeps its share of the offset sigma near 1.6 mV.
* The well on VDD adds body effect at low INP, which keeps the pair saturated lower in the range.
XM1 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=8
XM2 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=8

* mirror load
* W/L 9.3 at L 2.5 puts D1 on X (Vgs6) on the drawn core where the pair first leaves saturation
* (fs, 125 C, 1.62 V, INP 0.15 V), so the halves stay balanced there. L 2.5 for gain.
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23.2 l=2.5 ad=6.728 as=6.728 pd=46.98 ps=46.98 nf=8
XM4 X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23.2 l=2.5 ad=6.728 as=6.728 pd=46.98 ps=46.98 nf=8

* enable switches
* MEN drops under 20 mV at 15 uA; the others move gate charge only
XMEN PB EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBU PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1D D1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXD X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shrike_pair
