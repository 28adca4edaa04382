"""dodrift: NLDM characterisation of sky130_fd_sc_hd cells for aged corners"""

__version__ = "0.1.0"
