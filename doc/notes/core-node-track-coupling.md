# Core nodes coupled along their met3 tracks

The first drawing of the core ordered each row's met3 tracks by name, so vco_in ran beside vco_ip, vco_ip beside vco_qn, and resonator 2's nodes lay beside one another in another order. Extracted, vco_ip to vco_in came to 1.0 pF against 0.42 pF for n2p_i to n2n_i, and the core bench at tt read the master at 1.811 MHz against resonator 2 at 1.995 MHz, a difference of -9.2%, outside the row. The master's nodes also ran through the two dummy-load rows, where resonator 2 had no wire.

Putting each node between two bias tracks, in the same pattern for the master and resonator 2, and running resonator 2's nodes as plain wires through every row that holds a master node, brought it to -4.25% at tt. The bias tracks then carried the master's swing, and the master-to-resonator coupling was 20 fF. An empty slot on each side of a node without anything beyond cut the totals by a quarter but let each master node couple 240 fF to its neighbour in resonator 2, which would inject the oscillation into the filter. Every node track now has an empty slot on each side and a vss shield beyond.

The remaining difference was mostly the trim array: each switch node carried 110 to 220 fF of wiring to a separate switch row, which shunts the open bits' capacitors to ground. With each switch under its capacitor the switch nodes carry 20 to 90 fF, and the difference at tt went from -4.3% to -3.1%.
