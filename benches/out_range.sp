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

op
let fail = -1e30
let m_idd = -i(VDD)
let m_mid = v(out)
let err = abs(m_mid - 0.8)
set r_idd = $&m_idd
set r_mid = $&m_mid
if m_idd > 20e-6 & err < 0.02

  * A slow ramp of INP stands in for a DC sweep, because under the sign-off's settings each
  * point of a sweep restarts with gmin stepping. The loop's lag at 1.1 mV/us of output, about
  * 25 uV, is a shift that the line takes up.
  alter @VINP[pwl] = [ 0 0 2000u 1.1 ]
  tran 2u 2000u 0 2u
  let fail = -1e30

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

  * ends, interpolated between points, walking out from the middle
  let t_mid = (0.8 - icpt)/slope*2000u/1.1
  let t_low = fail
  let t_high = fail
  meas tran t_low when dev=1e-3 cross=last to=t_mid
  meas tran t_high when dev=1e-3 cross=1 from=t_mid
  if n >= 10 & t_low > -1e29 & t_high > -1e29
    let out_low = fail
    let out_high = fail
    meas tran out_low find v(out) at=t_low
    meas tran out_high find v(out) at=t_high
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
  echo "out_range: circuit not alive: I(VDD) $r_idd A, OUT $r_mid V at INP 0.4 V; no figure"
end
.endc
.end
