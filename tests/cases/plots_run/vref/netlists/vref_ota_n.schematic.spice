* vref_ota_n.schematic.spice
