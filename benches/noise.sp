* noise: input-referred noise density of shrike-amp as a unity-gain follower, INP at 0.5 V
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
set wr_singlescale
* keep the default solver: KLU breaks .noise
op
let idd = -i(VDD)
let err = abs(v(out) - v(inp))
if idd > 20e-6 & err < 0.02
  noise v(out) VINP lin 1 100k 100k
  let vn = inoise_spectrum*1e9
  echo "vn_nv_rthz = $&vn"
  * density for the datasheet's plot, V/rtHz
  noise v(out) VINP dec 10 10 100meg
  * the analysis leaves the integrated plot current
  setplot previous
  wrdata noise.dat inoise_spectrum
else
  echo "noise: circuit not alive: I(VDD) $&idd A, abs(OUT - INP) $&err V; no figure"
end
.endc
.end
