* out_range_inv: linear output range of shrike_amp_ab at inverting gain -2, 10 kohm to mid-supply
* INP is held at 0.45 V, and VIN ramps through R_in (one res_high_po segment) with R_f (two) from
* OUT to INN, so OUT = 0.45 V - 2 (VIN - 0.45 V). The line is fitted over OUT 0.6 to 1.0 V, and
* each end is where OUT first leaves the line by 1 % of the line's value, walking out from the
* middle. VMID stands for the chip's reference rail, outside the IP.
.include cells/shrike_amp_ab.spice
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 0.45
RINP inp_drv inp 2k
VIN vin 0 0.45
XRIN vin inn 0 sky130_fd_pr__res_high_po_0p69 l=41
XRF1 inn fm 0 sky130_fd_pr__res_high_po_0p69 l=41
XRF2 fm out 0 sky130_fd_pr__res_high_po_0p69 l=41
XDUT vdd 0 en inp inn out shrike_amp_ab
CL out 0 2p
RL out vmid 10k
.control
set num_threads=1
save out vin vdd vdd#branch

op
let m_idd = -i(VDD)
let m_mid = v(out)
let err = abs(m_mid - 0.45)
set r_idd = $&m_idd
set r_mid = $&m_mid
let vdd_v = v(vdd)
set r_vdd = $&vdd_v
if m_idd > 20e-6 & err < 0.02

  * A slow ramp of VIN stands in for a DC sweep, because under the sign-off's settings each point
  * of a sweep restarts with gmin stepping. OUT moves at 1 mV/us, so the loop lags by about
  * 50 uV, a shift that the line takes up.
  alter @VIN[pwl] = [ 0 0.7 2000u -0.33 ]
  tran 2u 2000u 0 2u
  let fail = -1e30

  * least-squares line over the middle
  let x = v(vin)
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

  * ends, interpolated between points, walking out from the middle; OUT rises with time
  let t_mid = (0.7 - (0.8 - icpt)/slope)/1.03*2000u
  let t_low = fail
  let t_high = fail
  meas tran t_low when dev=1e-2 cross=last to=t_mid
  meas tran t_high when dev=1e-2 cross=1 from=t_mid
  if n >= 10 & t_low > -1e29 & t_high > -1e29
    let out_low = fail
    let out_high = fail
    meas tran out_low find v(out) at=t_low
    meas tran out_high find v(out) at=t_high
    if out_low > -1e29 & out_high > -1e29
      let gap = $r_vdd - out_high
      echo "out_low_v = $&out_low"
      echo "out_high_v = $&out_high"
      echo "top_gap_v = $&gap"
      echo "slope = $&slope"
    end
  else
    echo "out_range_inv: no end found or too few points in the fit; no figure"
  end
else
  echo "out_range_inv: circuit not alive: I(VDD) $r_idd A, OUT $r_mid V; no figure"
end
.endc
.end
