"""The pixel column: topology, gm/ID sizing, netlist and layout."""
