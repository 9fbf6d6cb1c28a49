* Behavioural Q outputs for the no-edge rule at 1.8 V: the clock crosses half supply at 1 ns, and one
* cycle (twice a 1.5 ns clock_to_q_ns) ends at 4 ns. Limits: above 1.62 V when held high, below 0.18 V
* when held low.
* held high, a dip to 1.611 V (10.5 % of the supply) at 2 ns
vover q_over 0 pwl(0 1.8 1.9n 1.8 2n 1.611 2.1n 1.8)
* held high, a dip to 1.629 V (9.5 %) at 2 ns
vunder q_under 0 pwl(0 1.8 1.9n 1.8 2n 1.629 2.1n 1.8)
* held low, a bump to 0.189 V (10.5 %) at 3 ns
vlowover q_low_over 0 pwl(0 0 2.9n 0 3n 0.189 3.1n 0)
* held low, a bump to 0.171 V (9.5 %) at 3 ns
vlowunder q_low_under 0 pwl(0 0 2.9n 0 3n 0.171 3.1n 0)
* held high for half the cycle, then lost: falls from 2.5 ns to 2.6 ns
vhalf q_half 0 pwl(0 1.8 2.5n 1.8 2.6n 0)
* a full dip to 0 V that ends before the clock edge starts, then held high
vearly q_early 0 pwl(0 1.8 0.2n 1.8 0.3n 0 0.4n 1.8)
.end
