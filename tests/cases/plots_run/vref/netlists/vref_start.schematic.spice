* vref_start.schematic.spice
