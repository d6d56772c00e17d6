"""clsense: clocked sense-amplifier cells for IHP SG13G2."""
