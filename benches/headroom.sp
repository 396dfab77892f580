* headroom: Vds - Vdsat of shrike-amp's devices at the benches' operating points
* Schematic only, because it probes devices by name. The operating points:
*   A  follower, INP 0.5 V (ac, loop, offset, noise)
*   B  gain 2, INP 0.40 V (the step's end, supply)
*   C  gain 2, INP 0.15 V (the step's start, below the saturated range, printed only)
*   D, E  follower, INP 0.25 V and 0.6 V (the ends of the input pair's saturated range)
* The R_Z target 3.43 is (W/L)6/(W/L)z, the ratio that the replica must hold. At B the divider
* takes up to 13 % of I7 from M6, so rzgm6_b is printed but not judged. inp_sat_high_v = 0.7 V
* means saturated up to the sweep's end.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINA inpa_drv 0 0.5
RINA inpa_drv inpa 2k
XA vdd 0 en inpa outa outa shrike_amp
CLA outa 0 2p
VINB inpb_drv 0 0.40
RINB inpb_drv inpb 2k
XB vdd 0 en inpb fbb outb shrike_amp
XFB outb fbb 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFBB fbb 0 32f
CROUTB outb 0 20f
CLB outb 0 2p
VINC inpc_drv 0 0.15
RINC inpc_drv inpc 2k
XC vdd 0 en inpc fbc outc shrike_amp
XFC outc fbc 0 shrike_fb
CRFBC fbc 0 32f
CROUTC outc 0 20f
CLC outc 0 2p
VIND inpd_drv 0 0.25
RIND inpd_drv inpd 2k
XD vdd 0 en inpd outd outd shrike_amp
CLD outd 0 2p
VINE inpe_drv 0 0.6
RINE inpe_drv inpe 2k
XE vdd 0 en inpe oute oute shrike_amp
CLE oute 0 2p
.control
set num_threads=1
op
let hmin = 10
* What hr_min_v counts: every device at A and B; at D and E, the ends of the input range, the
* pair and its tail (R1); at C, below that range, nothing (printed only).
let w_a = 1
let w_b = 1
let w_c = 0
let w_d = 0
let w_e = 0
let p_a = 1
let p_b = 1
let p_c = 0
let p_d = 1
let p_e = 1
foreach k a b c d e
  let w = w_{$k}
  let p = p_{$k}
  foreach d x1.xm1 x1.xm2
    let h = abs(@m.x{$k}.xcore.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$k}.xcore.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "hr_{$k}_{$d} = $&h"
    if h < hmin & p > 0
      let hmin = h
    end
  end
  foreach d x1.xm3 x1.xm4 x2.xm6 x3.xmzr x3.xm6r
    let h = abs(@m.x{$k}.xcore.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x{$k}.xcore.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "hr_{$k}_{$d} = $&h"
    if h < hmin & w > 0
      let hmin = h
    end
  end
  let h = abs(@m.x{$k}.xcore.x1.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x{$k}.xcore.x1.xm5.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_{$k}_x1.xm5 = $&h"
  if h < hmin & p > 0
    let hmin = h
  end
  foreach d x1.xmpb x2.xm7 x3.xm9
    let h = abs(@m.x{$k}.xcore.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x{$k}.xcore.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "hr_{$k}_{$d} = $&h"
    if h < hmin & w > 0
      let hmin = h
    end
  end
end
foreach d xmp1 xmp2a
  let h = abs(@m.xa.xbias.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xbias.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_a_{$d} = $&h"
  if h < hmin
    let hmin = h
  end
end
foreach d xmn1 xmn2 xmno
  let h = abs(@m.xa.xbias.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xbias.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_a_{$d} = $&h"
  if h < hmin
    let hmin = h
  end
end
echo "hr_min_v = $&hmin"
let stack = v(vdd) - v(xa.xcore.vz) - abs(@m.xa.xcore.x3.xm9.msky130_fd_pr__pfet_01v8[vdsat])
echo "stack_min_v = $&stack"
let rza = @m.xa.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xa.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
let rzb = @m.xb.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xb.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "rzgm6_a = $&rza"
echo "rzgm6_b = $&rzb"
let erz = abs(rza/3.43 - 1)*100
echo "rzgm6_err_pct = $&erz"
* R1: the follower swept
save outa inpa @m.xa.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xa.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xa.xcore.x1.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xa.xcore.x1.xm5.msky130_fd_pr__pfet_01v8[vdsat]
* A slow ramp of INP (1 mV/us, so the follower lags by 10 uV) stands in for a DC sweep, because
* under the sign-off's settings each point of a sweep restarts with gmin stepping; linearize puts
* it back on a 5 mV grid.
alter @VINA[pwl] = [ 0 0.05 650u 0.7 ]
tran 5u 650u 0 1u
linearize
let h1 = abs(@m.xa.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xa.xcore.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h2 = abs(@m.xa.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xa.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h5 = abs(@m.xa.xcore.x1.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xcore.x1.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let h12 = (h1 + h2 - abs(h1 - h2))/2
let ferr = abs(v(outa) - v(inpa))*1e3
* on the 5 mV grid of the sweep: the least INP with M1, M2 saturated, the greatest with M5
let ok12 = h12 ge 0.1
let ok5 = h5 ge 0.1
let inlow = vecmin(v(inpa) + (1 - ok12)*10)
let inhigh = vecmax(v(inpa)*ok5)
let inrange = (v(inpa) ge 0.15) * (v(inpa) le 0.6)
let ferrmax = vecmax(ferr*inrange)
echo "inp_sat_low_v = $&inlow"
echo "inp_sat_high_v = $&inhigh"
echo "follower_err_mv = $&ferrmax"
.endc
.end
