* shrike_fb: gain-2 feedback network, returned to ground
.subckt shrike_fb OUT FB VSS

* two equal 40 kohm halves, each two segments of res_high_po_0p69 at l 41 um, in the drawn order
* I_FB stays under 15 % of I7 at ss_cold, and (R1 || R2) C_INN stays 4 x above the gain-2
* crossover. Equal segments give R1 and R2 the same layout features, so the gain matches. R1 takes
* the outer two and R2 the inner two, so a linear gradient moves both halves alike. A dummy
* segment at each end, both heads on VSS, keeps the outer segments' neighbourhood that of the inner
* ones; lvs drops it.
XR1B R1M FB VSS sky130_fd_pr__res_high_po_0p69 l=41
XR2A R2M FB VSS sky130_fd_pr__res_high_po_0p69 l=41
XR2B R2M VSS VSS sky130_fd_pr__res_high_po_0p69 l=41
XR1A R1M OUT VSS sky130_fd_pr__res_high_po_0p69 l=41
.ends shrike_fb
