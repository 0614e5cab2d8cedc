"""Layout and netlist checks of the project."""
