"""Views derived from the characterised library: Liberty reading and the Verilog models."""
