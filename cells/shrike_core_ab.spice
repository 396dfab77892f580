* shrike_core_ab: the class-AB core of shrike-amp
.subckt shrike_core_ab VDD VSS INP INN OUT IB EN ENB
X1 VDD VSS INP INN X PB IB EN ENB shrike_pair_ab
X2 VDD VSS X OUT PB VZ EN ENB shrike_stage2_ab
X3 VDD VSS X VZ ENB shrike_replica_ab
.ends shrike_core_ab
