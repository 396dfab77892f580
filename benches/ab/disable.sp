* disable: shrike_amp_ab with EN low, two followers with INP at 0.2 V and 0.6 V, 2 pF load
* Read at the end of a transient, since a failed operating point turns silently into a transient
* one.
.option method=gear
.include cells/shrike_amp_ab.spice
VDD vdd 0 PWL(0 0 10u {vdd})
VIDD1 vdd vdd1 0
VIDD2 vdd vdd2 0
* EN held low by a kit inverter on the supply, its input tied high
XENP en vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN en vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
VINP1 inps1 0 0.2
RINP1 inps1 inp1 2k
VINP2 inps2 0 0.6
RINP2 inps2 inp2 2k
XDUT1 vdd1 0 en inp1 out1 out1 shrike_amp_ab
XDUT2 vdd2 0 en inp2 out2 out2 shrike_amp_ab
CL1 out1 0 2p
CL2 out2 0 2p
.control
set num_threads=1
save vidd1#branch vidd2#branch out1 out2
tran 20n 40u 0 20n uic
let fail = -1e30
let i1 = fail
let i2 = fail
let o1 = fail
let o2 = fail
meas tran i1 avg i(VIDD1) from=35u to=40u
meas tran i2 avg i(VIDD2) from=35u to=40u
meas tran o1 max v(out1) from=35u to=40u
meas tran o2 max v(out2) from=35u to=40u
if i1 > -1e29 & i2 > -1e29 & o1 > -1e29 & o2 > -1e29
  let idd = (i1 + i2 + abs(i1 - i2))/2*1e6
  let out = (o1 + o2 + abs(o1 - o2))/2*1e3
  echo "idd_off_ua = $&idd"
  echo "out_off_mv = $&out"
end
.endc
.end
