"""Contents reader, netlister and macro tiler."""
