* cmrr: common-mode rejection of shrike-amp at 1 kHz, unity-gain follower, INP at 0.5 V, 2 pF load
* VCMP and VCMN move both inputs by the same 1 V of AC, so OUT carries that over CMRR.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_dc 0 0.5
VCMP inp_drv inp_dc dc 0 ac 1
RINP inp_drv inp 2k
VCMN inn out dc 0 ac 1
XDUT vdd 0 en inp inn out shrike_amp
CL out 0 2p
.control
set num_threads=1
save out inp inn vdd#branch
op
let idd = -i(VDD)
let vout = v(out)
let err = abs(vout - 0.5)
if idd > 20e-6 & err < 0.02
  ac dec 20 10 1meg
  let rej = -db(v(out))
  * a failed meas keeps its old value, so it starts from a sentinel
  let m_1k = -1e30
  meas ac m_1k find rej at=1k
  if m_1k > -1e29
    echo "cmrr_1k_db = $&m_1k"
  end
else
  echo "cmrr: circuit not alive: I(VDD) $&idd A, OUT $&vout V; no figure"
end
.endc
.end
