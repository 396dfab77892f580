* psrr: rejection of VDD ripple by shrike-amp as a unity-gain follower, INP at 0.5 V, 2 pF load
.include cells/shrike_amp.spice
VDD vdd 0 dc {vdd} ac 1
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate on VDD)
REN vdd en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k
XDUT vdd 0 en inp out out shrike_amp
CL out 0 2p
.control
set num_threads=1
save out vdd vdd#branch
op
let idd = -i(VDD)
let err = abs(v(out) - 0.5)
if idd > 20e-6 & err < 0.02
  ac dec 20 10 10meg
  let rej = -db(v(out)/v(vdd))
  * a failed meas keeps its old value, so each starts from a sentinel
  let m_1k = -1e30
  let m_100k = -1e30
  meas ac m_1k find rej at=1k
  meas ac m_100k find rej at=100k
  if m_1k > -1e29
    echo "psrr_1k_db = $&m_1k"
  end
  if m_100k > -1e29
    echo "psrr_100k_db = $&m_100k"
  end
else
  let vout = v(out)
  echo "psrr: circuit not alive: I(VDD) $&idd A, OUT $&vout V; no figure"
end
.endc
.end
