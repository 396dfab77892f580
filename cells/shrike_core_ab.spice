* shrike_core_ab: the class-AB core of shrike-amp
* shrike_core's first stage and replica, as they are, with the class-AB second stage
.subckt shrike_core_ab VDD VSS INP INN OUT IB EN ENB
X1 VDD VSS INP INN X PB IB EN ENB shrike_pair
X2 VDD VSS X OUT PB VZ EN ENB shrike_stage2_ab
X3 VDD VSS PB VZ ENB shrike_replica

* estimated wire loads, undrawn: the drawn class-A core's extracted nets (PB 201 fF, VZ 49,
* INP and INN 35); PB here also reaches M10, MPN and MPV. The pair's inner nets D1 and TAIL
* (90 and 88 fF drawn) carry none here: shrike_pair lost its estimates when it was drawn.
CWPB PB VSS 240f
CWVZ VZ VSS 49f
CWINP INP VSS 35f
CWINN INN VSS 35f
.ends shrike_core_ab
