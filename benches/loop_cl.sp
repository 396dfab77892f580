* loop_cl: loop gain of shrike_amp as a unity-gain follower into the load capacitance cl
* The loop is broken at the OUT pin by Tian's method, so CL stays on the amplifier's side. A dead
* amplifier writes loop.dead in place of the trace, so the post script prints no figure.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
VIDD vdd vdda 0

* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k

XDUT vdda 0 en inp fb out shrike_amp
CL out 0 {cl}
VP fb out dc 0 ac 0
IP 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
save out fb vp#branch vidd#branch
op
let idd = i(VIDD)
let err = abs(v(out) - 0.5)
if idd > 20e-6 & err < 0.02
  alter @VP[acmag] = 1
  ac dec 50 10 10e9
  alter @VP[acmag] = 0
  alter @IP[acmag] = 1
  ac dec 50 10 10e9
  let tv = -ac1.v(out)/ac1.v(fb)
  let ix = -ac2.i(vp)
  let ti = (1 - ix)/ix
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop.dat re(tloop) im(tloop)
else
  echo "loop_cl: the amplifier is not alive: supply $&idd A, abs(OUT - 0.5) $&err V; no figure"
  shell echo "the loop_cl bench found the amplifier dead, so no loop figures" > loop.dead
end
.endc
.end
