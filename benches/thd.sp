* thd: shrike_amp with shrike_fb at gain 2, RL to mid-supply with 2 pF, 0.6 V pp at 10 kHz
* RL is the parameter rl (2 kohm in the class-AB variant's row)
.include cells/shrike_amp.spice
.options reltol=1e-5 vntol=1e-7
VDD vdd 0 {vdd}

* the chip's reference rail at mid-supply, outside the IP
VMID mid 0 {vdd/2}

* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
VINP inp_drv 0 sin(0.425 0.15 10k)
RINP inp_drv inp 2k

XDUT vdd 0 en inp fb out shrike_amp
XFB out fb 0 shrike_fb

* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFB fb 0 32f
CROUT out 0 20f

* load
RL out mid {rl}
CL out 0 2p

.control
set num_threads=1
set wr_singlescale
save out vdd#branch

* A 10 kHz sine needs no nanosecond steps, and 100 ns keeps the solver's error on the harmonics
* far under the limit (the rerun at half the step and a tenth of reltol shows how far). Two
* periods settle the start and the next two are written. ngspice writes its first point at the
* first step after tstart, so tstart lies one step early and the post script drops that lead-in.
tran 100n 400u 199.9u 100n
let idd = -i(VDD)
meas tran m_idd avg idd from=200u to=400u
meas tran m_vout avg v(out) from=200u to=400u
* alive: supply current, and the mean of OUT near 0.85 V, loosely, since a clipped output moves it
let err = abs(m_vout - 0.85)
if m_idd > 20e-6 & err < 0.1
  wrdata thd.dat v(out)

  * rerun at half the step and a tenth of reltol
  option reltol=1e-6
  tran 50n 400u 199.9u 50n
  wrdata thd_fine.dat v(out)
else
  echo "thd: circuit not alive: I(VDD) $&m_idd A, mean OUT $&m_vout V; no trace written"
  shell echo "the thd bench found the circuit dead, so no thd_db" > thd.dead
end
.endc
.end
