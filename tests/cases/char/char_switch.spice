* A switch inverter whose energy follows from a hand calculation: the supply charges the load through
* 1 kohm when A is low (S_up), ground discharges it when A is high (S_down); the two
* never conduct together. Off: 1 Tohm up, 2 Tohm down, so each state's leakage differs.
* A has 2 fF to VGND. Thresholds are for vdd = 1.8 V.
.subckt char_switch A VGND VNB VPB VPWR Y
S_up VPWR Y VPWR A sw_up
S_down Y VGND A VGND sw_down
C_a A VGND 2f
.model sw_up sw vt=0.9 vh=0 ron=1k roff=1e12
.model sw_down sw vt=0.9 vh=0 ron=1k roff=2e12
.ends char_switch
