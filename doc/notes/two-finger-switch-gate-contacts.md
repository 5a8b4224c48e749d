# Two-finger trim switch shorted its gate to its source

The first LVS of the whole core found trim3 joined to the switch nodes and one nfet gate on vss. The trim3 switches are W 8 L 0.15 in two fingers. At L 0.15 the kit's generator cannot fit the poly contacts of neighbouring fingers side by side, so it alternates them between the top and the bottom of the device, and the bottom contact landed on the source strap that the script draws below every device.

The script now draws such a switch as two single-finger halves of W 4, which LVS merges into the schematic's W 8. Every other device has L 0.25 or more, where the generator keeps all gate contacts on the side it is asked for.
