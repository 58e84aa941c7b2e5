"""Checks that measure a written layout or netlist again, apart from the generator (architecture 5.4)."""
