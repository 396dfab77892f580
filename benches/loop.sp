* loop: loop gain of shrike-amp by Tian's method, follower and gain 2, 2 pF load
* Each loop is broken at the OUT pin, so the 2 pF load stays on the amplifier's side.
* A dead amplifier writes loop.dead in place of the traces, so the post script prints no figure
* and the rows fail.
.include cells/shrike_amp.spice
VDD vdd 0 {vdd}
* each amplifier's supply through its own sense source
VIDDA vdd vdda 0
VIDDB vdd vddb 0
VIDDC vdd vddc 0
* on-chip drivers: 2 kohm at INP, 5 kohm at EN (a logic gate)
VEN en_drv 0 {vdd}
REN en_drv en 5k
* A: follower
VINA inpa_drv 0 0.5
RINA inpa_drv inpa 2k
XA vdda 0 en inpa fba outa shrike_amp
CLA outa 0 2p
VPA fba outa dc 0 ac 0
IPA 0 outa dc 0 ac 0
* B: gain 2 at the step's end
VINB inpb_drv 0 0.40
RINB inpb_drv inpb 2k
XB vddb 0 en inpb fbb outb shrike_amp
CLB outb 0 2p
VPB outbf outb dc 0 ac 0
IPB 0 outb dc 0 ac 0
XFB outbf fbb 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFBB fbb 0 32f
CROUTB outbf 0 20f
* C: gain 2 at the step's start
VINC inpc_drv 0 0.15
RINC inpc_drv inpc 2k
XC vddc 0 en inpc fbc outc shrike_amp
CLC outc 0 2p
VPC outcf outc dc 0 ac 0
IPC 0 outc dc 0 ac 0
XFC outcf fbc 0 shrike_fb
CRFBC fbc 0 32f
CROUTC outcf 0 20f
.control
set num_threads=1
set wr_singlescale
save outa fba outb outbf outc outcf vpa#branch vpb#branch vpc#branch vidda#branch viddb#branch
+ viddc#branch
op
let idda = i(VIDDA)
let iddb = i(VIDDB)
let iddc = i(VIDDC)
let erra = abs(v(outa) - 0.5)
let errb = abs(v(outb) - 0.8)
let errc = abs(v(outc) - 0.3)
let err_c_pct = 100*errc/0.3
set err_c_pct_s = $&err_c_pct
if idda > 20e-6 & iddb > 20e-6 & iddc > 20e-6 & erra < 0.02 & errb < 0.02 & errc < 0.02
  alter @VPA[acmag] = 1
  alter @VPB[acmag] = 1
  alter @VPC[acmag] = 1
  ac dec 50 10 10e9
  alter @VPA[acmag] = 0
  alter @VPB[acmag] = 0
  alter @VPC[acmag] = 0
  alter @IPA[acmag] = 1
  alter @IPB[acmag] = 1
  alter @IPC[acmag] = 1
  ac dec 50 10 10e9
  let tva = -ac1.v(outa)/ac1.v(fba)
  let ixa = -ac2.i(vpa)
  let tia = (1 - ixa)/ixa
  let tloop = (tva*tia - 1)/(tva + tia + 2)
  let tvb = -ac1.v(outb)/ac1.v(outbf)
  let ixb = -ac2.i(vpb)
  let tib = (1 - ixb)/ixb
  let tloop_g2 = (tvb*tib - 1)/(tvb + tib + 2)
  let tvc = -ac1.v(outc)/ac1.v(outcf)
  let ixc = -ac2.i(vpc)
  let tic = (1 - ixc)/ixc
  let tloop_c = (tvc*tic - 1)/(tvc + tic + 2)
  let tc_db = db(tloop_c)
  meas ac m_tc find tc_db at=10
  echo "loop_gain_at_0p15_db = $&m_tc"
  echo "gain2_error_at_0p15_pct = $err_c_pct_s"
  wrdata loop.dat re(tloop) im(tloop)
  wrdata loop_g2.dat re(tloop_g2) im(tloop_g2)
else
  echo "loop: an amplifier is not alive: supply $&idda $&iddb $&iddc A, OUT errors $&erra $&errb $&errc V; no figure"
  shell echo "the loop bench found an amplifier dead, so no loop figures" > loop.dead
end
.endc
.end
