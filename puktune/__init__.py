"""puktune scripts: measurements on ngspice results and the tuning bench."""
