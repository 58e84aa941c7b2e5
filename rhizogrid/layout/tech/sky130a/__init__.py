"""laygo2 technology for sky130A: layers, rules, templates and grids."""
