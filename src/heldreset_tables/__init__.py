"""heldreset-tables: Liberty for asynchronous constraints of sky130_fd_sc_hd flops, from ngspice."""
__version__ = "0.1.0"
