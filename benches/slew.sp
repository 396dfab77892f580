* slew: slew rate of shrike-amp as a unity-gain follower, 2 pF load
* The accuracy is the step bench's (design review, R6).
.include cells/shrike_amp.spice
.options reltol=1e-5 vntol=1e-7
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm and 1 ns edges at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 pwl(0 0.2 1u 0.2 1.001u 0.6 2u 0.6 2.001u 0.2)
RINP inp_drv inp 2k
XDUT vdd 0 en inp out out shrike_amp
CL out 0 2p
.control
set num_threads=1
save out inp vdd#branch
tran 0.1n 3u 0 0.5n
let idd = -i(VDD)
meas tran m_idd find idd at=0.99u
meas tran m_v0 find v(out) at=0.99u
let err = abs(m_v0 - 0.2)
if m_idd > 20e-6 & err < 0.02
  meas tran m_r20 when v(out)=0.28 rise=1 from=1u
  meas tran m_r80 when v(out)=0.52 rise=1 from=1u
  meas tran m_f80 when v(out)=0.52 fall=1 from=2u
  meas tran m_f20 when v(out)=0.28 fall=1 from=2u
  let sr_r = 0.24/(m_r80 - m_r20)*1e-6
  let sr_f = 0.24/(m_f20 - m_f80)*1e-6
  echo "rise_v_per_us = $&sr_r"
  echo "fall_v_per_us = $&sr_f"
else
  echo "slew: circuit not alive: I(VDD) $&m_idd A, OUT $&m_v0 V before the edge; no figure"
end
.endc
.end
