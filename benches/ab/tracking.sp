* tracking: R_Z (gm6 + gm7) of shrike_amp_ab against its aim, follower at INP 0.5 V, 2 pF load
* Schematic only, because it reads devices by name. It also prints X - R (the replica's node
* against M6's gate) and X - D1 (the mirror's diode against its output), and the cancellation
* value 1 + (CL + C_X)/Cc + C_X CL/Cc^2 at the operating point.
.include cells/shrike_amp_ab.spice
VDD vdd 0 {vdd}
VIDD vdd vdda 0
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINA inpa_drv 0 0.5
RINA inpa_drv inpa 2k
XA vdda 0 en inpa outa outa shrike_amp_ab
CLA outa 0 2p
.control
set num_threads=1

* the cancellation value at tt, 3.40 (cx_pf 1.26, cl_pf 2.55, cc_pf 2.20), with a 15 % lead as
* in class A
let aim = 3.91

op
let idd = i(VIDD)
let err = abs(v(outa) - 0.5)
if idd > 20e-6 & err < 0.02
  let gm6 = @m.xa.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm7 = @m.xa.xcore.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gdsz = @m.xa.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
  let rz = (gm6 + gm7)/gdsz
  let rzerr = abs(rz/aim - 1)*100
  let xr = (v(xa.xcore.x) - v(xa.xcore.x3.r))*1e3
  let xd = (v(xa.xcore.x) - v(xa.xcore.x1.d1))*1e3
  echo "rz_gm = $&rz"
  echo "rz_err_pct = $&rzerr"
  echo "x_r_mv = $&xr"
  echo "x_d1_mv = $&xd"

  * C_X: M6's gate, the drains and sources on X, and X's wire estimate
  let cx = @m.xa.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let cx = cx + @m.xa.xcore.x3.xm6c.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let cx = cx + abs(@m.xa.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[cdd]) + abs(@m.xa.xcore.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[capbd])
  let cx = cx + abs(@m.xa.xcore.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd]) + abs(@m.xa.xcore.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd])
  let cx = cx + abs(@m.xa.xcore.x2.xm11.msky130_fd_pr__nfet_01v8[cdd]) + abs(@m.xa.xcore.x2.xm11.msky130_fd_pr__nfet_01v8[capbd])
  let cx = cx + abs(@m.xa.xcore.x2.xmabp.msky130_fd_pr__pfet_01v8_lvt[cdd]) + abs(@m.xa.xcore.x2.xmabp.msky130_fd_pr__pfet_01v8_lvt[capbd])
  let cx = cx + abs(@m.xa.xcore.x2.xmabn.msky130_fd_pr__nfet_01v8_lvt[css]) + abs(@m.xa.xcore.x2.xmabn.msky130_fd_pr__nfet_01v8_lvt[capbs])
  let cx = cx + abs(@m.xa.xcore.x2.xmz.msky130_fd_pr__nfet_01v8_lvt[css]) + 180e-15

  * CL: the bench's 2 pF, OUT's wire estimate and the output pair's drains
  let cl = 2.3e-12 + abs(@m.xa.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[cdd]) + abs(@m.xa.xcore.x2.xm6.msky130_fd_pr__nfet_01v8_lvt[capbd])
  let cl = cl + abs(@m.xa.xcore.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[cdd]) + abs(@m.xa.xcore.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[capbd])
  let cc = @c.xa.xcore.x2.xcc.c1[capacitance]
  let cancel = 1 + (cl + cx)/cc + cx*cl/(cc*cc)
  let cxp = cx*1e12
  let clp = cl*1e12
  let ccp = cc*1e12
  echo "cx_pf = $&cxp"
  echo "cl_pf = $&clp"
  echo "cc_pf = $&ccp"
  echo "cancel = $&cancel"
else
  echo "tracking: circuit not alive: I(VDD) $&idd A, abs(OUT - 0.5) $&err V; no figure"
end
.endc
.end
