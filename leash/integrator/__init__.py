"""The first integrator around the OTA: switch sizing and levels, PH2 settling, the loop states of
steps 7 and 8, netlist and layout."""
