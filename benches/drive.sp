* drive: output current of shrike_amp with OUT held 0.3 V from either rail
* The inputs are overdriven by 100 mV through 2 kohm each, so the output stage gives all it can,
* and a bench source holds OUT where a heavy load would pull it: VDD - 0.3 V while sourcing, 0.3 V
* while sinking.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
VIDDS vdd vdds 0
VIDDK vdd vddk 0
* on-chip drivers: 2 kohm at INP and INN, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.45
RINPS inp_drv inps 2k
RINPK inp_drv inpk 2k
VLOW inn_low 0 0.35
VHIGH inn_high 0 0.55
RINNS inn_low inns 2k
RINNK inn_high innk 2k
XS vdds 0 en inps inns outs shrike_amp
XK vddk 0 en inpk innk outk shrike_amp
CLS outs 0 2p
CLK outk 0 2p
VHOLDS outs 0 {vdd - 0.3}
VHOLDK outk 0 0.3
.control
set num_threads=1
save vidds#branch viddk#branch vholds#branch vholdk#branch
op
let idds = i(VIDDS)
let iddk = i(VIDDK)
if idds > 20e-6 & iddk > 20e-6
  let source_ma = i(VHOLDS)*1e3
  let sink_ma = -i(VHOLDK)*1e3
  echo "source_ma = $&source_ma"
  echo "sink_ma = $&sink_ma"
else
  echo "drive: an amplifier is not alive: supply $&idds $&iddk A; no figure"
end
.endc
.end
