# Micora core: C-only extraction of build/layout/micora_core.gds for the benches, with each group of
# parallel fingers of one size merged into one device (ext2spice merge conservative), so that ngspice
# evaluates one model instance where the layout draws up to 12. Writes build/layout/micora_core_ext.spice;
# layout/merge_fingers.py then gives it the schematic's port order and the kit's mult.
# Run by make layout: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/extract.tcl
if {[catch {
    file mkdir build/layout/extract
    cd build/layout/extract
    gds read ../micora_core.gds
    load micora_core
    select top cell
    flatten micora_core_flat
    load micora_core_flat
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice subcircuit top on
    ext2spice -o ../micora_core_ext.spice micora_core_flat
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
quit -noprompt
