* fb_ratio: gain-2 divider ratio FB/OUT, driven as by the amplifier's output, loaded by its INN gate
VDD vdd 0 {vdd}
* the amplifier's closed-loop output: 0.8 V behind 50 ohm
VOUT out_drv 0 0.8
ROUT out_drv out 50
XFB out fb 0 shrike_fb
* next stage: M1 of the input pair, gate on FB, tail about a source-gate drop above INP, well on VDD
VTAIL tail 0 1.1
XM1 tail fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=1.65 ad=19.14 as=19.14 pd=132.58 ps=132.58 nf=16
.control
set num_threads=1
save out fb
op
let ratio = v(fb)/v(out)
let error_pct = abs(ratio/0.5 - 1)*100
if v(out) > 0.7 & v(out) < 0.9
  echo "ratio = $&ratio"
  echo "error_pct = $&error_pct"
else
  echo "fb_ratio: OUT at $&v(out) V, not at its drive; no figure"
end
.endc
.end
