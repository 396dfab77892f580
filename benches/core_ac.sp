* core_ac: open-loop DC gain of the drawn core with its reference, 2 pF load
* LDC closes the loop for DC only, so that OUT sits at INP, and CAC carries the drive into INN.
* The two cross over near 5 mHz, so the loop is open from 1 Hz up.
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k
LDC out inn 1G
CAC inn drv 1
VAC drv 0 dc 0 ac 1
CL out 0 2p
XBIAS vdd 0 en enb ib shrike_bias
XCORE vdd 0 inp inn out ib en enb shrike_core
.control
set num_threads=1
save out inn inp vdd#branch
op
let idd = -i(VDD)
let err = abs(v(out) - v(inp))
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
if idd > 20e-6 & err < 0.02
  ac dec 10 1 1k
  let a = -v(out)/v(inn)
  let adb = db(a)
  meas ac m_gain find adb at=10
  if m_gain > 0
    echo "gain_db = $&m_gain"
  end
else
  echo "core_ac: circuit not alive: I(VDD) = $&idd A, abs(OUT - INP) = $&err V; no figure"
end
.endc
.end
