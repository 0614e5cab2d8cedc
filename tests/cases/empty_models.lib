* stand-in model library with no devices, for benches run on ideal test netlists
.lib tt
.endl tt
