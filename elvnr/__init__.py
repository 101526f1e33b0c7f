"""Trim, measurements and model of the elvnr VCO macro."""
