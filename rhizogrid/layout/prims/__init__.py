"""Layout primitives: each writes NAME.gds, NAME.spice and NAME.json."""
