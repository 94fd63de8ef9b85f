# Test inputs written by this project

- comp_ramp_known.txt: a comparator ramp record with a known sigma and shift, for the ramp estimator's tests.
- char_cells.spice: a hand-written cell netlist (an extracted-style integ1, a schematic-style integ2) for
  the characterisation's capacitor and OTA-device reading.
- model_params_nominal.json: one hand-typed nominal parameter set of the model's interface (rounded tt
  figures), for the model's tests; it is not a simulation result.
