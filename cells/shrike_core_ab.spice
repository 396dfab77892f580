* shrike_core_ab: the class-AB core of shrike-amp
.subckt shrike_core_ab VDD VSS INP INN OUT IB EN ENB
X1 VDD VSS INP INN X PB IB EN ENB shrike_pair_ab
X2 VDD VSS X OUT PB VZ EN ENB shrike_stage2_ab
X3 VDD VSS X VZ ENB shrike_replica_ab

* estimated wire loads, undrawn: the drawn class-A core's extracted nets (PB 201 fF, INP and
* INN 35); PB here also reaches M10, MPN and MPV
CWPB PB VSS 240f
CWINP INP VSS 35f
CWINN INN VSS 35f
.ends shrike_core_ab
