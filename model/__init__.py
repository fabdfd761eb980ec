"""Error and noise model of PROBIQ: gm_cell parameters from block simulations, and the filter's nodal equations."""
