# A short pfet fails the model check without the HSPICE compatibility mode

A pfet_01v8 of W 0.42 per finger and L 1.7 stops ngspice with "Vsat at current temperature is not positive" when ngspice runs without `set ngbehavior=hsa`. The sign-off runs every simulation with that mode, so the device is legal there, but a design run started from a folder without the sign-off's .spiceinit fails. Design runs therefore copy a .spiceinit with the same settings into their own folder.
