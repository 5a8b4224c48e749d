# Transconductor output clipped at half the tail current

Status: first cut; the second-cut unit runs 2.9 uA branches on 6.1 uA tails, sized for the 30 mV two-tone swing.

The first unit cell ran 4 uA in each tail but only 2 uA in each cascode branch. Its DC transfer flattened at 1.88 uA of output current, about 80 mV of differential input, because a branch empties before the input pair has steered the whole tail.

The branch current now equals the tail current (4 uA in the bottom sinks, 8 uA in the top sources). The output then reaches about 3.7 uA at tt before it clips.
