* step: shrike_amp with shrike_fb at gain 2, 2 pF load, INP from 0.15 V to 0.40 V
* reltol 1e-5, vntol 1e-7 and 0.5 ns steps, because the default accuracy is as coarse as the 0.1 %
* band (design review, R6). The rerun at half the step and a tenth of reltol shows how far that
* accuracy still moves settle_ns.
* A dead circuit writes step.dead in place of the trace, so the post script prints no figure.
.include cells/shrike_amp.spice
.options reltol=1e-5 vntol=1e-7
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm and 1 ns edges at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 pwl(0 0.15 1u 0.15 1.001u 0.40)
RINP inp_drv inp 2k
XDUT vdd 0 en inp fb out shrike_amp
XFB out fb 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFB fb 0 32f
CROUT out 0 20f
CL out 0 2p
.control
set num_threads=1
set wr_singlescale
save out vdd#branch
tran 0.1n 3u 0 0.5n
let idd = -i(VDD)
meas tran m_idd find idd at=0.99u
meas tran m_v0 find v(out) at=0.99u
let err = abs(m_v0 - 0.3)
if m_idd > 20e-6 & err < 0.02
  wrdata step.dat v(out)
  * R6: the same step at half the step and a tenth of reltol; the post prints how far it moves
  option reltol=1e-6
  tran 0.05n 3u 0 0.25n
  wrdata step_fine.dat v(out)
else
  echo "step: circuit not alive: I(VDD) $&m_idd A, OUT $&m_v0 V before the step; no trace written"
  shell echo "the step bench found the circuit dead, so no settle_ns" > step.dead
end
.endc
.end
