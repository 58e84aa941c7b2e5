"""`rhizogrid size tia`: the op-amp and the TIA sized from the fit, after Allen and Holberg's
two-stage procedure, their predicted poles held against ngspice's AC response."""
