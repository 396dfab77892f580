* zero_op: shrike_amp's compensation at the follower's operating point, INP 0.5 V
* Schematic only, because it reads devices by name. It prints R_Z gm6, gm6, Cc and the devices'
* share of C_X and C_O, the capacitances from X and from OUT to AC ground. The extraction's wiring
* on X and OUT is added by doc/cl_load.py. Capacitance between X, Y and OUT is left out of both,
* since it acts in the Cc and R_Z branch, and so are M1's gate (INN) and the load.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
VIDD vdd vdda 0

* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.5
RINP inp_drv inp 2k

XDUT vdda 0 en inp out out shrike_amp
CL out 0 2p

.control
set num_threads=1
op
let idd = i(VIDD)
let err = abs(v(out) - 0.5)
if idd > 20e-6 & err < 0.02
  let gm6 = @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gdsz = @m.xdut.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
  let rz = gm6/gdsz
  let gm6_ms = gm6*1e3
  let cc = @c.xdut.xcore.x2.xcc.c1[capacitance]*1e12

  * X: M6's gate to source and bulk
  let c6 = @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgd]
  + + @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgbo]
  * X: the drains of M2, M4 and MXD
  let c2 = @m.xdut.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[capbd]
  + + @m.xdut.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[cgdo]
  let c4 = @m.xdut.xcore.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xcore.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd]
  + + @m.xdut.xcore.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  let cxd = @m.xdut.xcore.x1.xmxd.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xcore.x1.xmxd.msky130_fd_pr__nfet_01v8[capbd]
  + + @m.xdut.xcore.x1.xmxd.msky130_fd_pr__nfet_01v8[cgdo]
  * X: Mz's source and body (its p-well) to its gate VZ; the triode channel's share
  let cz = -@m.xdut.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[csg] - @m.xdut.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[cbg]
  + + @m.xdut.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[cgbo]
  let cx = (c6 + c2 + c4 + cxd + cz)*1e12

  * OUT: the drains of M6 (without its gate), M7 and MOD
  let o6 = @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let o7 = @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[capbd]
  + + @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[cgdo]
  let od = @m.xdut.xcore.x2.xmod.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xcore.x2.xmod.msky130_fd_pr__nfet_01v8[capbd]
  + + @m.xdut.xcore.x2.xmod.msky130_fd_pr__nfet_01v8[cgdo]
  let co = (o6 + o7 + od)*1e12

  echo "rzgm = $&rz"
  echo "gm_ms = $&gm6_ms"
  echo "cc_pf = $&cc"
  echo "cx_devices_pf = $&cx"
  echo "co_devices_pf = $&co"
else
  echo "zero_op: the amplifier is not alive: supply $&idd A, abs(OUT - 0.5) $&err V; no figure"
end
.endc
.end
