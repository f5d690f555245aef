* ============================================================================
* sensor.sp  electrode pair, floating target and interferer path
* ============================================================================
* Cs2 is 1 % larger than Cs1. The target has no DC path of its own, so a
* 1 Tohm leak gives ngspice an operating point (tau about 30 s).

.subckt sensor e1 e2 vi cs=16p cp=1p
Cs1   e1    target {cs}
Cs2   e2    target {cs*1.01}
Cp1   e1    0      {cp}
Cp2   e2    0      {cp}
Ci    vi    target 500f
Rleak target 0     1T
.ends sensor
