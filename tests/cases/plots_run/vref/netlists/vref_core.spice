* vref_core.spice
