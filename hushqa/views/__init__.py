"""Views derived from the characterised library: the Verilog models and the datasheet figures."""
