# Node common mode 14 mV off at the extreme corners

With 2 uA of CMFB steering from 0.4 uA sense tails and sense devices in strong inversion (W 0.42 L 3.4), the whole filter's nodes sat 13.5 mV under vcm at slow_cold and 14.9 mV over it at fast_hot (1.2 mV at tt).

Cause: the steering current's ratio to the tail moved by ±16% over the corners. The sense tail (W 1.28 L 2) is narrow beside the tail (W 7.8), and at slow_cold the sense devices' high gate voltage left it 0.12 V of drain voltage, 40 mV above saturation. The static error is that spread times the steering current over the CMFB's transconductance, which is about twice the spread over the sense devices' gm/Id, whatever the steering current.

Fix: sense devices in weak inversion (W 2 L 1), which raise gm/Id and the sense tail's drain voltage; a longer sense tail (W 1.28 L 4); less steering (1.2 uA) to keep the crossover where it was. The nodes now sit +5.8, +0.5 and -2.3 mV from vcm (`signoff sim signoff/micora.toml cmfb`, commit 652285e).
