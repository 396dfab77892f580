* shrike_fb: gain-2 feedback network, returned to ground
.subckt shrike_fb OUT FB VSS

* two equal 40 kohm halves, each two segments of res_high_po_0p69 at l 41 um
* I_FB stays under 15 % of I7 at ss_cold, and (R1 || R2) C_INN stays 4 x above the gain-2
* crossover. Equal segments give R1 and R2 the same layout features, so the gain matches.
XR1A OUT R1M VSS sky130_fd_pr__res_high_po_0p69 l=41
XR1B R1M FB VSS sky130_fd_pr__res_high_po_0p69 l=41
XR2A FB R2M VSS sky130_fd_pr__res_high_po_0p69 l=41
XR2B R2M VSS VSS sky130_fd_pr__res_high_po_0p69 l=41

* estimated wire loads, met1 at 0.4 fF/um with its couplings, as on the drawn core's nets
* the tap FB runs about 80 um to the amplifier's INN; OUT about 50 um to R1
CWFB FB VSS 32f
CWOUT OUT VSS 20f
CWR1M R1M VSS 8f
CWR2M R2M VSS 8f
.ends shrike_fb
