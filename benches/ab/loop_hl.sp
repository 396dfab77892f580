* loop_hl: loop gain of shrike_amp_ab as a unity-gain follower with 2 kohm to mid-supply and 2 pF
* The loop is broken at the OUT pin by Tian's method, so the load stays on the amplifier's side.
* VMID stands for the chip's reference rail, outside the IP. A dead amplifier writes loop.dead in
* place of the trace, so the post script prints no figure. It also prints A2, the second stage's
* gain OUT/X at 10 Hz into this load (design review V2).
.include cells/shrike_amp_ab.spice
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k
XDUT vdd 0 en inp fb out shrike_amp_ab
CL out 0 2p
RL out vmid 2k
VP fb out dc 0 ac 0
IP 0 out dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
save out fb vp#branch vdd#branch xdut.xcore.x
op
let idd = -i(VDD)
let err = abs(v(out) - 0.5)
if idd > 20e-6 & err < 0.02
  alter @VP[acmag] = 1
  ac dec 50 10 10e9
  let a2 = db(v(out)/v(xdut.xcore.x))
  let a2_db = a2[0]
  echo "a2_db = $&a2_db"
  alter @VP[acmag] = 0
  alter @IP[acmag] = 1
  ac dec 50 10 10e9
  let tv = -ac1.v(out)/ac1.v(fb)
  let ix = -ac2.i(vp)
  let ti = (1 - ix)/ix
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop.dat re(tloop) im(tloop)
else
  echo "loop_hl: circuit not alive: I(VDD) $&idd A, abs(OUT - 0.5) $&err V; no figure"
  shell echo "the heavy-load loop bench found the amplifier dead, so no loop figures" > loop.dead
end
.endc
.end
