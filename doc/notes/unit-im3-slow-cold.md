# The unit's IM3 at slow_cold is set by current, not by the triode

At slow_cold (code 8, Gm 25.6 uS) the unit read -50.3 dBc with 5.2 uA tails. Variants at the same corner and code (bench/design/unit.py with a modified copy of the cell):

| Change | gm1 R | IM3, dBc |
|---|---|---|
| none | 2.58 | -50.3 |
| input pair W 40 | 2.85 | -50.3 |
| input pair L 1 | 2.37 | -50.3 |
| triode W 3.6 L 8, or W 0.9 L 2 | 2.57 | -50.1, -50.4 |
| triode replaced by a linear 19.7 kohm resistor | 2.62 | -52.6 |
| branch (top and sink) +1 uA | 2.59 | -52.0 |
| cascode XM8 in strong inversion (W 1.5 L 0.5) | 2.48 | -48.9 |

The triode device adds about 1 dB. In weak inversion the pair's third-order term grows as (gm/Id) squared while the degeneration divides it by (gm1 / 2Gm) cubed, so at fixed Gm the IM3 goes as 1/(gm1 I squared): width does not help, current does. The branch current matters through the fold node, whose swing grows as the cascode's current swing approaches its bias.

Fix: a bias that holds the tail at slow_cold (5.65 uA against 6.1 at tt) and 6.1 uA tails. The unit now reads -51.9 to -56.7 dBc at slow_cold over codes 15 to 0 (`python3 bench/design/unit.py slow_cold`).
