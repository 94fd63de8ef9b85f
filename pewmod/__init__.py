"""PEWMOD measurement and model code: ramp estimator, bench post scripts, characterisation."""
