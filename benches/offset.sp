* offset: input offset of shrike-amp as a unity-gain follower, 2 pF load
* A dead sample prints no vos_mv, because equal dead values would give a sigma of zero.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k
XDUT vdd 0 en inp out out shrike_amp
CL out 0 2p
.control
set num_threads=1
save out inp vdd#branch
op
let idd = -i(VDD)
let vos = v(out) - v(inp)
if idd > 20e-6 & abs(vos) < 0.02
  let vos_mv = vos*1e3
  echo "vos_mv = $&vos_mv"
else
  echo "offset: circuit not alive: I(VDD) $&idd A, OUT - INP $&vos V; no figure"
end
.endc
.end
