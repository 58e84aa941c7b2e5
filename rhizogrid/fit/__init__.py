"""Square-law K, V_t and V_A of the kit's 1.8 V devices over the corners, measured by ngspice."""

# lengths fitted by default, um
DEFAULT_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
