# grims12t_inv_1 whose output Z is not on its symbol (Y)

kind = "combinational"
function = "Z = !A"
sites = 3
leakage = "all"

[pins]
A = { direction = "input", kind = "data" }
VGND = { direction = "inout", kind = "ground" }
VNB = { direction = "inout", kind = "ground" }
VPB = { direction = "inout", kind = "power" }
VPWR = { direction = "inout", kind = "power" }
Z = { direction = "output", kind = "data" }

# The related pin rises first, then falls; side inputs would hold the levels in "side".
[[arcs]]
related_pin = "A"
pin = "Z"
timing_sense = "negative_unate"
timing_type = "combinational"

[char]
# The kit's sky130_fd_sc_hd__inv_1 index. Slews 20-80 %. Each cell keeps its own
# index, so that bigger drives get bigger loads.
index_slew_ns = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
index_load_pf = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]
# Settling rule: upper bounds of the output's effective resistance at the slowest
# corner (ss, 1.6 V, 100 C) and of the output's own capacitance.
drive_ohms = 20e3
own_load_pf = 0.005
# Input capacitance at this point (3rd slew, 3rd load): the charge the pin draws up
# to its 50 % crossing, over half the swing. The Miller charge after that crossing
# does not slow the driver's delay.
capacitance_point = [2, 2]
