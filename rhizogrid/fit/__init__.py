"""`rhizogrid fit`: square-law K, V_t and V_A of the kit's 1.8 V devices over the corners, measured by
ngspice on the kit's own models."""

# the lengths fitted when none are asked for, um (the plan's list); `size` runs a missing fit with them
DEFAULT_LS_UM = (0.5, 1.0, 2.0, 4.0)
