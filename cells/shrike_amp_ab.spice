* shrike_amp_ab: the class-AB macro, with shrike_amp's pins
.subckt shrike_amp_ab VDD VSS EN INP INN OUT
XBIAS VDD VSS EN ENB IB shrike_bias
XCORE VDD VSS INP INN OUT IB EN ENB shrike_core_ab
.ends shrike_amp_ab
