bias_startup: shrike_bias power-up into its next stage, VDD ramped from 0 V in 10 us and in 1 ms

.option reltol=1e-4 method=gear
.param tramp=10u

* supply, every node at 0 V at the start
VDD vdd 0 PWL(0 0 {tramp} {vdd})

* EN tied high through a kit inverter on the ramped supply, as in the macro's start-up testbench
VENC enc 0 0
XENP en enc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN en enc 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

XBIAS vdd 0 en enb ib shrike_bias

* next stage as in shrike_core: MEN, then the MPB diode
* the routes to the core, which neither extraction holds: ~150 um of met2 on IB, ~250 um on EN
CIB ib 0 60f
CEN en 0 100f
VIB ibm ib 0
XMEN pb en ibm 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
save i(vib) v(xbias.s)
let fail = -1e30

* 10 us ramp
tran 10n 60u 0 10n uic
let ib1 = fail
let vs1 = fail
meas tran ib1 avg i(vib) from=50u to=60u
meas tran vs1 max v(xbias.s) from=50u to=60u
set r_ib1 = $&ib1
set r_vs1 = $&vs1

* 1 ms ramp
alterparam tramp=1m
reset
save i(vib) v(xbias.s)
tran 100n 1.05m 0 1u uic
let ib2 = fail
let vs2 = fail
meas tran ib2 avg i(vib) from=1.04m to=1.05m
meas tran vs2 max v(xbias.s) from=1.04m to=1.05m

* figures
* S under 0.1 V holds MSU's gate 0.3 V or more under its threshold, where it leaks under 1 % of
* I_B at every corner; iref_ua is the least start, or 0 if the start-up device has not let go
let ib1 = $r_ib1
let vs1 = $r_vs1
if ib1 > -1e29 & ib2 > -1e29 & vs1 > -1e29 & vs2 > -1e29
  let fig = ib1*1e6
  echo "ib_ramp10us_ua = $&fig"
  let fig = ib2*1e6
  echo "ib_ramp1ms_ua = $&fig"
  let vs = vs1
  if vs2 > vs
    let vs = vs2
  end
  let fig = vs*1e3
  echo "vs_mv = $&fig"
  let least = ib1
  if ib2 < least
    let least = ib2
  end
  let iref = least*1e6
  if vs > 0.1
    let iref = 0
  end
  echo "iref_ua = $&iref"
else
  echo "bias_startup: a measurement failed; no figure"
end
.endc
.end
