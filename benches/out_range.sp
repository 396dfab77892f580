* out_range: linear output range of shrike_amp with shrike_fb at gain 2, 2 pF load
* The line is fitted over OUT 0.6 to 1.0 V, and each end is where OUT first leaves the line by 0.1 %
* of the line's value, walking out from the middle.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.40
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
save out inp vdd#branch

* Under hsa each point starts again with gmin stepping, so the step is kept at 5 mV and the ends
* are interpolated between points.
dc VINP 0 1.1 0.005
let idd = -i(VDD)
let fail = -1e30
let m_idd = fail
let m_mid = fail
meas dc m_idd find idd at=0.4
meas dc m_mid find v(out) at=0.4
let err = abs(m_mid - 0.8)
if m_idd > 20e-6 & err < 0.02

  * least-squares line over the middle
  let x = v(inp)
  let y = v(out)
  let w = (y ge 0.6) * (y le 1.0)
  let n = mean(w)*length(w)
  let sx = mean(w*x)*length(w)
  let sy = mean(w*y)*length(w)
  let sxx = mean(w*x*x)*length(w)
  let sxy = mean(w*x*y)*length(w)
  let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let icpt = (sy - slope*sx)/n
  let line = icpt + slope*x
  let dev = abs(y - line)/(abs(line) + 1e-12)

  * ends, interpolated between points
  let x_mid = (0.8 - icpt)/slope
  let x_low = fail
  let x_high = fail
  meas dc x_low when dev=1e-3 cross=last to=x_mid
  meas dc x_high when dev=1e-3 cross=1 from=x_mid
  if n >= 10 & x_low > -1e29 & x_high > -1e29
    let out_low = fail
    let out_high = fail
    meas dc out_low find v(out) at=x_low
    meas dc out_high find v(out) at=x_high
    if out_low > -1e29
      echo "out_low_v = $&out_low"
    end
    if out_high > -1e29
      echo "out_high_v = $&out_high"
    end
  else
    echo "out_range: no end found or too few points in the fit; no figure"
  end
else
  echo "out_range: circuit not alive: I(VDD) $&m_idd A, OUT $&m_mid V at INP 0.4 V; no figure"
end
.endc
.end
