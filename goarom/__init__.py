"""SKY130 layout primitives and low-power NOR ROM macros."""
