* Stand-in for a flop with a known clock load: 10 fF on CLK and nothing else clocked. Rq makes
* Q follow D, so the bench's stored-state check holds, and Crail sits on the supply, where it must
* cost nothing. A hand calculation, per cycle: E_pin = 10 fF vdd^2 (32.4 fJ at 1.8 V).
.subckt cap_flop CLK D SE SI VGND VNB VPB VPWR Q
Cclk CLK VGND 10f
Crail VPWR VGND 10f
Rq D Q 1k
.ends
