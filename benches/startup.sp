startup: shrike-amp power-up with EN tied to VDD (10 us and 1 ms ramps), then EN cycled

* Use gear integration. With the trapezoidal rule, capacitor currents keep ringing point to point
* after EN's edges, and a supply or I_B sample can be 1 % off though every node has settled.
.option reltol=1e-4 method=gear
.include cells/shrike_amp.spice
.include cells/shrike_core.spice
.param tramp=10u
.param ten_lo=50u
.param ten_hi=60u

* supply and per-amplifier sensing
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VIDD1 vdd vdd1 0
VIDD2 vdd vdd2 0
* the reference's own share of each, for its loop's settling
VIDDB1 vdd1 vddb1 0
VIDDB2 vdd2 vddb2 0

* EN driver
* EN comes from a kit inverter on the ramped supply, so EN tied high rides the ramp through the
* pfet's on-resistance and its edges are the inverter's own.
VENC enc 0 PWL(0 0 {ten_lo} 0 {ten_lo+1n} {vdd} {ten_hi} {vdd} {ten_hi+1n} 0)
XENP en enc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN en enc 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* two followers, INP at 0.2 V and 0.6 V through 2 kohm (design review R10)
VINP1 inps1 0 0.2
RINP1 inps1 inp1 2k
VINP2 inps2 0 0.6
RINP2 inps2 inp2 2k
* Each macro is its two blocks, wired as shrike_amp wires them, so that ngspice's .probe can read
* I_B at the reference's IB pin: the extracted blocks keep no device names.
XBIAS1 vddb1 0 en enb1 ib1 shrike_bias
XCORE1 vdd1 0 inp1 out1 out1 ib1 en enb1 shrike_core
XBIAS2 vddb2 0 en enb2 ib2 shrike_bias
XCORE2 vdd2 0 inp2 out2 out2 ib2 en enb2 shrike_core
.probe i(XBIAS1,5) i(XBIAS2,5)
CL1 out1 0 2p
CL2 out2 0 2p

.control
set num_threads=1
* I_B into each IB pin, the start-up node S, which holds MSU off while it sits low, and the
* reference's supply, twice its loop current
set ib_vec = i(xbias1:ib)
set su_vec = v(xbias1.s)
set ref_vec = i(viddb1)
set ib2_vec = i(xbias2:ib)
set su2_vec = v(xbias2.s)
set ref2_vec = i(viddb2)
save i(vidd1) i(vidd2) $ib_vec $su_vec $ib2_vec $su2_vec $ref_vec $ref2_vec

* every meas starts from a sentinel, so a failed one prints no figure
let fail = -1e30

* 10 us ramp, EN low 50-60 us, restart
* The step is held to 10 ns so that the reference's settling after the restart is resolved.
tran 10n 100u 0 10n uic
let ib_t = ($ib_vec + $ib2_vec - abs($ib_vec - $ib2_vec))/2
let su_t = (abs($su_vec) + abs($su2_vec) + abs(abs($su_vec) - abs($su2_vec)))/2
let idd_t = (i(vidd1) + i(vidd2) + abs(i(vidd1) - i(vidd2)))/2
let ib1 = fail
let su1 = fail
let iben = fail
let idden = fail
let ib3 = fail
let su3 = fail
meas tran ib1 avg ib_t from=45u to=50u
meas tran su1 avg su_t from=45u to=50u
meas tran iben avg ib_t from=57u to=60u
meas tran idden avg idd_t from=57u to=60u
meas tran ib3 avg ib_t from=95u to=100u
meas tran su3 avg su_t from=95u to=100u

* restart overshoot, ringing and settling of the reference's loop, worst amplifier
* They are read on the reference's supply current, because the current at the IB pin also
* carries the discharge of the IB node while the core's PB node slews down after EN (about 2 %
* of I_B for 500 ns). Ringing counts the crossings of final +-1 % after the peak: 1 is a clean
* settle, and every excursion out of the band and back adds 2.
let overshoot = fail
let ringing = fail
let settle = fail
let dead = 0
let npts = length(time)
let window = (time gt 60u) * (time lt 95u)
foreach vec $ref_vec $ref2_vec
  let ib_r = $vec
  let fin = fail
  let peak = fail
  let tpeak = fail
  meas tran fin avg ib_r from=95u to=100u
  meas tran peak max ib_r from=60u to=95u
  meas tran tpeak max_at ib_r from=60u to=95u
  if fin > 1u & peak > -1e29 & tpeak > -1e29
    let above = ib_r gt 1.01*fin
    let below = ib_r lt 0.99*fin
    let late = window * (time ge tpeak)
    let pair = late[1,npts-1] * late[0,npts-2]
    let flips = (abs(above[1,npts-1] - above[0,npts-2]) + abs(below[1,npts-1] - below[0,npts-2])) * pair
    let count = mean(flips)*length(flips)
    let os = (peak/fin - 1)*100
    let ts = vecmax(time * (above + below) * window) - 60u
    if os > overshoot
      let overshoot = os
    end
    if count > ringing
      let ringing = count
    end
    if ts > settle
      let settle = ts
    end
  else
    let dead = 1
  end
end
if dead > 0
  let overshoot = fail
end
set r_overshoot = $&overshoot
set r_ringing = $&ringing
set r_settle = $&settle

* a new tran makes a new plot: keep the results as variables
set r_ib1 = $&ib1
set r_su1 = $&su1
set r_iben = $&iben
set r_idden = $&idden
set r_ib3 = $&ib3
set r_su3 = $&su3

* 1 ms ramp
alterparam tramp=1m
alterparam ten_lo=2m
alterparam ten_hi=3m
reset
save i(vidd1) i(vidd2) $ib_vec $su_vec $ib2_vec $su2_vec $ref_vec $ref2_vec
tran 100n 1.05m 0 1u uic
let ib_t = ($ib_vec + $ib2_vec - abs($ib_vec - $ib2_vec))/2
let su_t = (abs($su_vec) + abs($su2_vec) + abs(abs($su_vec) - abs($su2_vec)))/2
let ib2 = fail
let su2 = fail
meas tran ib2 avg ib_t from=1.04m to=1.05m
meas tran su2 avg su_t from=1.04m to=1.05m

* figures
let ib1 = $r_ib1
let su1 = $r_su1
let iben = $r_iben
let idden = $r_idden
let ib3 = $r_ib3
let su3 = $r_su3
let overshoot = $r_overshoot
let ringing = $r_ringing
let settle = $r_settle
* iref_ua is the least start, or 0 if a start ends at or under 1 uA or the start-up node S, MSU's
* gate, still sits over 0.1 V (it rests within 20 mV of VSS once I_B flows)
let ok = 1
if ib1 > -1e29
  let fig = ib1*1e6
  echo "iref_ramp10us_ua = $&fig"
else
  let ok = 0
end
if ib2 > -1e29
  let fig = ib2*1e6
  echo "iref_ramp1ms_ua = $&fig"
else
  let ok = 0
end
if ib3 > -1e29
  let fig = ib3*1e6
  echo "iref_restart_ua = $&fig"
else
  let ok = 0
end
if iben > -1e29
  let fig = iben*1e6
  echo "iben_ua = $&fig"
end
if idden > -1e29
  let fig = idden*1e6
  echo "idd_en_low_ua = $&fig"
end
if overshoot > -1e29
  let fig = settle*1e9
  echo "ref_overshoot_pct = $&overshoot"
  echo "ref_ringing_count = $&ringing"
  echo "ref_settle_ns = $&fig"
end
if su1 > -1e29 & su2 > -1e29 & su3 > -1e29
  let sumax = abs(su1)
  if abs(su2) > sumax
    let sumax = abs(su2)
  end
  if abs(su3) > sumax
    let sumax = abs(su3)
  end
  let fig = sumax*1e3
  echo "startup_node_mv = $&fig"
else
  let ok = 0
end
if ok > 0
  let least = ib1
  if ib2 < least
    let least = ib2
  end
  if ib3 < least
    let least = ib3
  end
  let iref = least*1e6
  if least <= 1u
    let iref = 0
  end
  if sumax > 0.1
    let iref = 0
  end
  echo "iref_ua = $&iref"
end
.endc
.end
