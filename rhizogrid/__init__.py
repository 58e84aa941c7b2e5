"""rhizogrid: readout front ends for MEMS capacitive sensors on sky130A."""

__version__ = "0.1.0"
