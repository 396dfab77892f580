* model: block simulations that the Python model is fitted from, and the transistor step
* python3 -m shrike.model bench puts the kit's models and the cells above this deck and runs it
* in the bench's own folder.
VDD vdd 0 {vdd}
* the gain-2 amplifiers' supplies through their own sense sources
VIDDG vdd vddg 0
VIDDT vdd vddt 0

* gain 2 at the step's end, loop broken at OUT for Tian's method
VENG eng_drv 0 {vdd}
RENG eng_drv eng 5k
VING ing_drv 0 dc 0.40
RING ing_drv ing 2k noisy=0
XG vddg 0 eng ing fbg outg shrike_amp
CLG outg 0 2p
VPG outgf outg dc 0 ac 0
IPG 0 outg dc 0 ac 0
XFBG outgf fbg 0 shrike_fb
* the route to the divider lies in neither block's extraction: FB to INN about 80 um and OUT to
* R1 about 50 um of met1 at 0.4 fF/um
CRFBG fbg 0 32f
CROUTG outgf 0 20f

* follower slewing into the gain-2 load, on its own supply so that its tail's loss shows
VDDS vdds 0 {vdd}
VENS ens_drv 0 {vdd}
RENS ens_drv ens 5k
VINS ins_drv 0 pwl(0 0.2 1u 0.2 1.001u 0.6 2u 0.6 2.001u 0.2)
RINS ins_drv ins 2k
XS vdds 0 ens ins outs outs shrike_amp
CLS outs 0 2p
XFBS outs fbs 0 shrike_fb
CROUTS outs 0 20f

* the transistor step: whole circuit at gain 2, INP 0.15 V to 0.40 V
VENT ent_drv 0 {vdd}
RENT ent_drv ent 5k
VINT int_drv 0 pwl(0 0.15 1u 0.15 1.001u 0.40)
RINT int_drv int 2k
XT vddt 0 ent int fbt outt shrike_amp
CLT outt 0 2p
XFBT outt fbt 0 shrike_fb
CRFBT fbt 0 32f
CROUTT outt 0 20f

.control
set num_threads=1
set wr_singlescale
save outg outgf fbg ing ing_drv vpg#branch outs ins ins_drv outt vdds#branch viddg#branch
+ viddt#branch inoise_spectrum onoise_spectrum onoise_total

* operating point
op
let iddg = i(VIDDG)
let idds = -i(VDDS)
let iddt = i(VIDDT)
let vout_dc = v(outg)
let vfb_dc = v(fbg)
let vin_dc = v(ing)
let vfollow = v(outs)
echo "op idd_g = $&iddg"
echo "op idd_s = $&idds"
echo "op idd_t = $&iddt"
echo "op vout = $&vout_dc"
echo "op vfb = $&vfb_dc"
echo "op vin = $&vin_dc"
echo "op vfollow = $&vfollow"

* loop gain at gain 2, Tian's two runs
alter @VPG[acmag] = 1
ac dec 50 10 10e9
alter @VPG[acmag] = 0
alter @IPG[acmag] = 1
ac dec 50 10 10e9
alter @IPG[acmag] = 0
let tv = -ac1.v(outg)/ac1.v(outgf)
let ix = -ac2.i(vpg)
let ti = (1 - ix)/ix
let tloop = (tv*ti - 1)/(tv + ti + 2)
wrdata model_loop.dat re(tloop) im(tloop)
* the divider's own response, FB over OUT, with INN on it
let hfb = ac1.v(fbg)/ac1.v(outgf)
wrdata model_fb.dat re(hfb) im(hfb)

* closed loop at gain 2 from the input's driver
alter @VING[acmag] = 1
ac dec 50 10 10e9
let hcl = ac3.v(outg)
wrdata model_cl.dat re(hcl) im(hcl)

* input-referred noise of the gain-2 circuit, the source resistance silent
noise v(outg) VING dec 10 10 100Meg
let onoise = onoise_total
echo "noise onoise_total = $&onoise"
setplot previous
wrdata model_noise.dat inoise_spectrum onoise_spectrum

* input range of the follower and output range at gain 2
* Slow ramps, not DC sweeps, because each point of a sweep restarts with gmin stepping here. At
* 10 mV/us the follower lags its input by 0.1 mV, and the load takes 20 nA.
alter @VINS[pwl] = [ 0 0 200u 2.0 ]
alter @VING[pwl] = [ 0 0 200u 0.9 ]
tran 100n 200u 0 200n
wrdata model_in_range.dat v(ins_drv) v(outs) i(vdds)
wrdata model_out_range.dat v(ing_drv) v(outg)
alter @VINS[pwl] = [ 0 0.2 1u 0.2 1.001u 0.6 2u 0.6 2.001u 0.2 ]
alter @VING[pwl] = [ 0 0.40 3u 0.40 ]

* slew of the follower and the transistor step
option reltol=1e-5 vntol=1e-7
tran 0.1n 3u 0 0.5n
wrdata model_slew.dat v(outs)
wrdata model_step.dat v(outt)
.endc
.end
