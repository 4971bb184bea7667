"""arkspread: spread-spectrum fractional-N DPLL with a time-amplifying dual-ramp DTC."""
