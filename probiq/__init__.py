"""Bench library for the PROBIQ filter: measurements and set-point searches."""
