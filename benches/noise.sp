* noise: input-referred noise density of shrike-amp as a unity-gain follower, INP at 0.5 V
* .noise from OUT to INP, read at 100 kHz. The default solver (KLU breaks .noise). The figure
* prints only when the circuit is alive (I_B > 1 uA and OUT within 20 mV of INP).
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 dc 0.5 ac 1
* noiseless, so that the figure is the amplifier's own noise
RINP inp_drv inp 2k noisy=0
XDUT vdd 0 en inp out out shrike_amp
CL out 0 2p
.control
set num_threads=1
op
let ib = @m.xdut.xbias.xmno.msky130_fd_pr__nfet_01v8[id]
let err = abs(v(out) - v(inp))
if ib > 1e-6 & err < 0.02
  noise v(out) VINP lin 1 100k 100k
  let vn = inoise_spectrum*1e9
  echo "vn_nv_rthz = $&vn"
else
  echo "noise: circuit not alive: I_B $&ib A, abs(OUT - INP) $&err V; no figure"
end
.endc
.end
