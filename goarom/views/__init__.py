"""LEF, Liberty, Verilog and datasheet writers."""
