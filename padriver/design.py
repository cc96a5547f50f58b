"""Design values that the benches check the circuit against."""

# bias_ref: the beta multiplier's source resistor and its branch current at tt
REFERENCE_OHM = 2.643e3
REFERENCE_DESIGN_A = 50e-6
