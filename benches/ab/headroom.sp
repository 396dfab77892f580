* headroom: class-AB control of shrike_amp_ab at the benches' operating points, 2 pF load
* Schematic only, because it probes devices by name: the follower at INP 0.5 V (A) and the
* gain-2 circuit at INP 0.40 V (B). It prints the output stage's quiescent current at A, and at
* the worse of A and B VBP, VBP less its sink MNV's Vds,sat, and P - X.
.include cells/shrike_amp_ab.spice
VDD vdd 0 {vdd}
VIDDA vdd vdda 0
VIDDB vdd vddb 0
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINA inpa_drv 0 0.5
RINA inpa_drv inpa 2k
XA vdda 0 en inpa outa outa shrike_amp_ab
CLA outa 0 2p
VINB inpb_drv 0 0.40
RINB inpb_drv inpb 2k
XB vddb 0 en inpb fbb outb shrike_amp_ab
XFB outb fbb 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFB fbb 0 32f
CROUT outb 0 20f
CLB outb 0 2p
.control
set num_threads=1
op
let idda = i(VIDDA)
let iddb = i(VIDDB)
let erra = abs(v(outa) - 0.5)
let errb = abs(v(outb) - 0.8)
if idda > 20e-6 & iddb > 20e-6 & erra < 0.02 & errb < 0.02
  let i6 = abs(@m.xa.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[id])
  let i7 = abs(@m.xa.xcore.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
  let iq = (i6 + i7)/2*1e6
  echo "iq_ua = $&iq"
  let vbpm = 10
  let pxm = 10
  let vbpv = 10
  foreach k a b
    let m = v(x{$k}.xcore.x2.vbp) - @m.x{$k}.xcore.x2.xmnv.msky130_fd_pr__nfet_01v8[vdsat]
    let px = v(x{$k}.xcore.x2.p) - v(x{$k}.xcore.x)
    let vb = v(x{$k}.xcore.x2.vbp)
    echo "vbp_margin_{$k}_v = $&m"
    echo "px_{$k}_v = $&px"
    if m < vbpm
      let vbpm = m
    end
    if px < pxm
      let pxm = px
    end
    if vb < vbpv
      let vbpv = vb
    end
  end
  echo "vbp_v = $&vbpv"
  echo "vbp_margin_v = $&vbpm"
  echo "px_v = $&pxm"
else
  echo "headroom: an amplifier is not alive: supply $&idda $&iddb A, OUT errors $&erra $&errb V; no figure"
end
.endc
.end
