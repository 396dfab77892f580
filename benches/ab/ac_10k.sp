* ac_10k: open-loop DC gain of shrike_amp_ab with 10 kohm to mid-supply and 2 pF
* LDC closes the loop for DC only, so that OUT sits at INP, and CAC carries the drive into INN.
* VMID stands for the chip's reference rail, outside the IP.
.include cells/shrike_amp_ab.spice
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k
LDC out inn 1G
CAC inn drv 1
VAC drv 0 dc 0 ac 1
CL out 0 2p
RL out vmid 10k
XDUT vdd 0 en inp inn out shrike_amp_ab
.control
set num_threads=1
save out inn inp vdd#branch
op
let idd = -i(VDD)
let err = abs(v(out) - v(inp))
if idd > 20e-6 & err < 0.02
  ac dec 10 1 1k
  let a = -v(out)/v(inn)
  let adb = db(a)
  meas ac m_gain find adb at=10
  if m_gain > 0
    echo "gain_db = $&m_gain"
  end
else
  echo "ac_10k: circuit not alive: I(VDD) = $&idd A, abs(OUT - INP) = $&err V; no figure"
end
.endc
.end
