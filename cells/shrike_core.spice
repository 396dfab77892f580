* shrike_core: the drawn core of shrike-amp
.subckt shrike_core VDD VSS INP INN OUT IB EN ENB
X1 VDD VSS INP INN X PB IB EN ENB shrike_pair
X2 VDD VSS X OUT PB VZ ENB shrike_stage2
X3 VDD VSS PB VZ ENB shrike_replica
.ends shrike_core
