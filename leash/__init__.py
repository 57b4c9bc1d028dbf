"""LEASH: sizing, drawing and sign-off of the column readout's first integrator and pixel column."""
