* vref_cap.schematic.spice
