# Node 2's capacitors were missing from the filter benches

With node 2's wire and common-mode capacitors in micora.spice, and resonator 2's MIM reduced by their differential share, the im3 bench read -31.4 dBc at slow_cold (the unit alone -53.8 dBc). The filter benches build their own top from complex_filter and micora_core and never include micora.spice, so node 2 ran 0.4 pF short of its 9.1 pF and its common-mode loop had no capacitors.

Fix: the capacitors sit on complex_filter's node 2 ports, which every bench holding the filter includes. The same run then read -40.6 dBc, and after the bias and branch changes -42.1 dBc (`signoff sim signoff/micora.toml im3 --corner slow_cold`, commit 4eedc4e).
