# Mirror ratios off by 15% from unlike finger widths

On vbn (the W 6 L 2 diode at 4 uA) an nfet of W 3.75 L 2 carried 2.31 uA instead of 2.5 uA, and a W 6 L 2 device split into four fingers carried 3.46 uA against 4.09 uA for one finger. On vbp a pfet of W 1 L 4 carried 1.41 uA instead of 1.0 uA. The models are binned on the width of one finger, so narrow fingers differ in threshold from wide ones.

Every mirror in the bias now repeats one finger size per group: 2 um pfet fingers at 2 uA from the core, 4 um nfet fingers at 1 uA from ng, and copies of each listed diode. Where a pump device must differ from its reference, its width was set by simulation at tt (W 4 L 2 on vbn gives 2.46 uA at 1.2 V).
