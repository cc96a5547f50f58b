"""Measurements and the envelope model of the gatesplit PA driver."""
