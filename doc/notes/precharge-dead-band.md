# Loop filter precharge stalls at slow_cold

The first precharge tied vctl and C1 to vpre through transmission gates (nfet W 1, pfet W 2). At slow_cold the gates pass 1.1 V from a 1.71 V supply with about 0.05 V of overdrive on the pfet and none on the nfet. With en rising 2 us after power-up, C1 stood at 0.93 V against 1.11 V and took 7.4 us to come within 1%. Wider gates would not help much, since the pfet is in weak inversion there.

C1 and vtune_f now have their own dividers at 0.64 VDD, switched at the rails where the switches see the full supply, and vctl follows through R. C1 is within 1% by 1.5 us at tt, 1.7 us at slow_cold and 1.4 us at fast_hot. vpre is no longer used by the loop filter. The first divider switches were L 0.15 and leaked 38 nA into the filter at fast_hot (with vctl at 0.9 V). At L 0.35 the leakage is below 30 pA.
