"""`rhizogrid fit`: square-law K, V_t and V_A of the kit's 1.8 V devices over the corners, measured by
ngspice on the kit's own models."""
