"""The op-amp and the TIA sized from the square-law fit, their poles held against ngspice."""
