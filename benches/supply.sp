* supply: supply current of shrike_amp with shrike_fb at gain 2, OUT at 0.8 V, 2 pF load
.include cells/shrike_amp.spice
VDD vdd 0 pwl(0 0 10u {vdd})
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VINP inp_drv 0 0.40
RINP inp_drv inp 2k
REN vdd en 5k
XDUT vdd 0 en inp fb out shrike_amp
XFB out fb 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFB fb 0 32f
CROUT out 0 20f
CL out 0 2p
.control
set num_threads=1
save out vdd#branch
tran 10n 40u 0 20n uic
meas tran m_vout find v(out) at=40u
meas tran m_idd avg i(VDD) from=35u to=40u
let err = abs(m_vout - 0.8)
if -m_idd > 20e-6 & err < 0.02
  let idd_ua = -m_idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "supply: circuit not alive: I(VDD) $&m_idd A, OUT $&m_vout V at the end; no figure"
end
.endc
.end
