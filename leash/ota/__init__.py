"""The fully differential telescopic OTA: topology, gm/ID sizing, netlist, layout, and its operating
point and saturation in the integrator's states."""
