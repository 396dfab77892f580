* wakeup: shrike_amp with shrike_fb at gain 2, 2 pF load, INP at 0.40 V, EN asserted at 2 us
* EN low turns the reference off as well, so the time includes the reference's start-up.
* reltol 1e-5, vntol 1e-7 and a 2 ns step, because the default accuracy is as coarse as the 0.1 %
* band. The rerun at half the step and a tenth of reltol shows how far wake_us still moves.
.include cells/shrike_amp.spice
.options reltol=1e-5 vntol=1e-7
VDD vdd 0 {vdd}

* EN driver
* a kit inverter on VDD, so EN's edge is the inverter's own
VENC enc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
XENP en enc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN en enc 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* on-chip driver: 2 kohm at INP
VINP inp_drv 0 0.40
RINP inp_drv inp 2k
XDUT vdd 0 en inp fb out shrike_amp
XFB out fb 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFB fb 0 32f
CROUT out 0 20f
CL out 0 2p

.control
set num_threads=1
save out en vdd vdd#branch
let fail = -1e30

tran 0.2n 32u 0 2n
let idd = -i(VDD)
let half = vecmax(v(vdd))/2
set r_half = $&half
let m_idd = fail
let m_fin = fail
let m_en = fail
meas tran m_idd avg idd from=27u to=32u
meas tran m_fin avg v(out) from=27u to=32u
meas tran m_en when v(en)=$r_half rise=1
let err = abs(m_fin - 0.8)
let wake = fail
if m_idd > 20e-6 & err < 0.02 & m_en > -1e29
  let dev = abs(v(out) - m_fin)/m_fin
  let m_settle = fail
  meas tran m_settle when dev=1e-3 cross=last from=$&m_en
  if m_settle > -1e29
    let wake = m_settle - m_en
  end
else
  echo "wakeup: circuit not alive: I(VDD) $&m_idd A, OUT $&m_fin V at the end; no figure"
end
set r_wake = $&wake

* the same wake-up at half the step and a tenth of reltol
set r_rerun = $&fail
if wake > -1e29
  option reltol=1e-6
  tran 0.1n 32u 0 1n
  let m_fin = fail
  let m_en = fail
  meas tran m_fin avg v(out) from=27u to=32u
  meas tran m_en when v(en)=$r_half rise=1
  if m_fin > -1e29 & m_en > -1e29
    let dev = abs(v(out) - m_fin)/m_fin
    let m_settle = fail
    meas tran m_settle when dev=1e-3 cross=last from=$&m_en
    if m_settle > -1e29
      let rerun = m_settle - m_en
      set r_rerun = $&rerun
    end
  end
end

* figures
let wake = $r_wake
let rerun = $r_rerun
if wake > -1e29
  let fig = wake*1e6
  echo "wake_us = $&fig"
  if rerun > -1e29
    let fig = 100*abs(rerun - wake)/wake
    echo "wake_rerun_pct = $&fig"
  end
end
.endc
.end
