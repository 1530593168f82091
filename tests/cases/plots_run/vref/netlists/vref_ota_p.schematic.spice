* vref_ota_p.schematic.spice
