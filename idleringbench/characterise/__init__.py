"""Post-layout characterisation: ngspice on Magic's extraction, one session per corner."""
