"""Library views: Liberty, LEF, Verilog, datasheets."""
